# Lock run notes

The lock run (`benches/loop.py`, bench `loop`) first picks the band on the transistor tail chain, as the band search does, and then trims in the whole-PLL deck with the loop held open. That deck is the lock run's own netlist, with the DAC word and the PFD's `hold_up` and `hold_dn` driven through kit buffers. It counts the ring at the preset, then at the preset − 128, + 128, + 128 and − 128 codes for Kdac, and with the pump's up, dn, dn and up held on at pump code 4 for Kprop. This is the order A, B, B, A in which the calibration counts, and each gain comes from the difference of the A and B sums (`ab_difference`). The calibration counts again when its two A counts differ by more than one count and by more than 1/8 of one pair's difference, taken here over the calibration's own windows (16 reference cycles for Kdac, 32 for Kprop). The deck has no supply step that a second count could clear, so the bench stops there instead. Where the preset moves by more than 64 codes it counts again at the new one. The deck times each held frequency over whole ring periods, and the bench turns the frequencies into the counts that the calibration would take (Kdac over 16 reference cycles, Kprop over 32) before it sets the pump code, the discharge ratio and Ki for α = 0.20 and ζ = 1.2 with the RTL's integer arithmetic (`model.trim.gains`). The run therefore carries the calibration's count quantization without simulating 1.3 µs of counts. It then compiles the logic with those presets and runs the whole transistor PLL with the logic in `d_cosim`. The reference comes through a kit buffer and makes one phase step where the divider starts, so that fb starts at least 1 ns late. The ring is counted again in the lock run while the divider is held, and that count gives the printed preset error.

## Tail chain preset 3.4% off the whole PLL

At tt the tail chain put band 6 at 1200 MHz with code 1020, but in the whole PLL the same code ran 1159 MHz, and the trim moved the preset to 1190. Two effects add up. With the real converter, dividers and output buffer on the ring's clock and the real converter on `ib_t2d`, the DAC's current at code 1024 reads 160.9 µA, against 145.5 µA with a diode on `ib_t2d` and 30 fF on the clock. Which of these loads moves the DAC current has not been isolated. The ring on its real clock loads also runs about 3% slower at equal tail current than on 30 fF. The trim therefore counts the ring only in the whole-PLL deck, and the model's ring fit must carry the same loads.

## Lock on transistors at tt

With the gear-shifted filter and the whole-PLL trim, the transistor loop at tt (loop bench, schematic) went from a 2.13 ns step through an overshoot of −401 ps at cycle 17, crossed zero at cycle 36 and stayed within ±10 ps of its last error from cycle 43 to 58. The model's curve, run with the trim's counted Kdac and Kprop, lay within 272 ps (12.7% of the step) at every cycle. Between pulses vprop decayed to vcm within about 10 ns and the tail current moved by under 0.5 µA. The reference spur in the last ten cycles was −44.5 dBc.

## Lock on transistors at ss_hot and ff_cold

The same long runs at the other corners (loop bench, schematic, transistors alone):

| Corner | Step | Overshoot | Last ten cycles, largest deviation from the last | Counted as proven | Spur | Model difference |
|---|---|---|---|---|---|---|
| tt | 2133 ps | −401 ps at cycle 17 | 10.6 ps (cycles 49 to 58) | no, 59 cycles against 60 + 10 | −44.5 dBc | 12.7% |
| ss_hot | 1489 ps | −402 ps at cycle 18 | 12.2 ps (cycles 57 to 66) | yes, 67 cycles against 49 + 10 | −46.8 dBc | 21.8% |
| ff_cold | 2019 ps | −337 ps at cycle 15 | 5.5 ps (cycles 55 to 64) | no, 65 cycles against 59 + 10 | −49.0 dBc | 25.8% |

At ss_hot the step came from the corrected release delay, at tt and ff_cold from the old one. Every corner settles on transistors, but the return from the overshoot is slower than the model's at ss_hot (about 10 ps a cycle from cycle 30 on, where the converter reads count 0 for errors up to about 200 ps) and faster in the first cycles at ff_cold, where the proportional path removes 37% of the step in the first cycle against the designed 20%. The model difference at ss_hot and ff_cold is over the 20% row. A likely cause, not checked yet, is that the trim counts Kprop with vprop held ±137 mV off vcm, while the loop's pulses swing vprop differently, and the transconductor's Gm moves 24 to 30% over ±0.3 V.

## Waveforms in lock at ss_hot and ff_cold

The last cycles of the same long runs (the lock plots of the loop bench) show two things that the phase error alone does not. At ss_hot each reset pulse takes vprop to about −10 mV, and vprop returns to vcm over about 15 ns with a shoulder instead of one pole of 4.6 ns, and the tail current moves by ±0.3 µA at 50 MHz. At ff_cold vprop returns within about 10 ns, but the tail current rings by ±0.5 µA at about 150 MHz through the whole cycle. Neither has been traced yet. Both are candidates for the spur and the model difference.

## Step aimed 0.83 ns long

That run was meant to start 1.3 ns late and started 2.13 ns late, because the rebuilt sequencer releases the divider one ring cycle later than the first one, and the release delay of 0.27 ns was carried over. The bench sizes the run from the model's settling time for its aimed step, so the run of 59 cycles ended before the model's 60 cycles for the real step plus the judged window, and the bench read the whole run's deviation (2127 ps) as its lock figure, as it must. The release delay is now 1.1 ns, and the run is sized for a step half as large again as the aim.

## Trim stopped at ss_hot with a time step too small

Going from the pump's up held straight to its dn held swung vprop by 270 mV at once, and at ss_hot the transient stopped 6 ns into the dn hold with a time step too small in the transconductor. An idle count between the two holds halves each swing, and the trim's time step is 15 ps. The trim at ss_hot then moved the tail chain's preset of code 1292 (1132.8 MHz in the whole PLL) to 1725 and then 1733.

## Trim counts too long for a slow ring

Each trim count timed `int(T · N · 50 MHz / 1.15)` ring periods from the first rise in a window of length T. The first rise can come a whole period after the window opens, so at N = 12 the 10 ns preset count held its 5 periods only for a ring at 600 MHz or faster, and the 8 ns idle count needed 625 MHz. The preset estimate from the tail chain can be a few percent slow, and the count at the preset − 128 codes is slower again. Each count now takes one period fewer, which holds for a ring up to 15% slow at any N. At N = 24 the counts shorten from 10, 12, 12, 20, 8 and 20 periods to 9, 11, 11, 19, 7 and 19. Recounting the saved trim waveforms of the CI run on commit 98766c8 (loop bench, every corner, schematic) with the shorter counts moves Kdac by −0.03 to −0.06% and Kprop by at most 0.07%, and the preset, `icp`, `m` and `Ki` stay the same at every corner.

## Time step too small at N = 12 with the stand-ins

The aim run of the settling run at N = 12 with a 2 ns step (loop bench, tt, schematic) stopped at 5.05 ns, where the logic leaves reset, with a time step too small at the converter's `ovr`. Its step was 50 points a ring cycle at 600 MHz (33.3 ps). The same deck ran on with a 25 ps step, or without KLU. A 33.3 ps step had already moved the PFD, pump and converter edges by up to 22 ps at N = 24 (stand-in cost run, see the stand-in notes), because those blocks set their own edges whatever the ring's frequency. The lock runs and the stand-in fit now take 50 points a ring cycle but never a step longer than 16.7 ps, which leaves the N = 24 decks as they were.

## KLU stalled the stand-in decks at N = 16

The aim run of the settling run at N = 16 with a 2 ns step (loop bench, tt, schematic, 16.7 ps step) used over 1000 s of CPU, where the same deck at N = 12 took 61 s, and then stopped at 71.0 ns with a time step too small at the converter's inverted ring clock (`xpll.xt2d.ckb`). Its time points were no denser than before (about 60 a nanosecond), but from 20 ns on each point cost about four times the CPU. The same deck with the default sparse solver ran to its end in 68 s of CPU, and the N = 12 deck that stopped at 5.05 ns also ran on without KLU. The stand-in decks of the lock run now use the default solver, and the transistor decks keep KLU.

## Two-run form

The sign-off judges the lock in the specification's two-run form at every corner. The behavioural ring and dividers (`benches/behavioural/`, `doc/notes/standin.md`) are fitted in the whole PLL at the trim's band, beside the trim and the model's block runs. The settling run with the stand-ins, a 25-cycle run of the same step on transistors alone and twelve cycles on transistors alone started in lock then run side by side. The run from lock starts at the model's settled code for the same step, corrected to a fraction of a DAC step by the transistor ring's own count over the last of its five held reference cycles, with fb at the model's static error (see "Run from lock started off lock"). The stand-ins cost 15 to 22 s of CPU a reference cycle against about 30 s on transistors at tt, because the converter, pump, DAC and bias stay transistors and still need 50 steps a ring cycle, so the form saves about a third of the settle and takes the run under an hour a corner.

## Stand-in and transistor rings settle differently

The same 1.3 ns step at ss_hot (loop bench, schematic, runs of the two-run form side by side on commit 3a43d4f) overshoots to −28 ps with the stand-in ring and to −390 ps on transistors alone. Every other block is the same transistor circuit in both runs. The transistor ring keeps speeding up for microseconds after it starts at a fixed tail current, by about 0.1% in the first 50 ns and 0.64% after 1.2 µs at ss_hot, log-linear in its running time. Band 31, where every bank capacitor is connected, does not creep, and band 0, where every bottom plate floats, rises 0.73% in 550 ns. The floating bottom plates of the off bank units are therefore the likely cause. The loop model carries the creep, fitted from its own block run, and the stand-in does not. The ring now ties each off plate to its own ring node (see the ring's notes). With that holder the creep run fits +0.001% per e-fold, the step on transistors alone at ss_hot overshoots to −86 ps against −56 ps with the stand-ins, and the cycles from lock stay within 27 to 8 ps instead of drifting to −175 ps (loop bench at ss_hot on commit ecad0d6, schematic).

## Step aimed from the reference source, not its buffer

The first runs of the two-run form aimed a 1.3 ns step and measured 1157 ps at ss_hot, and the transistor run that was meant to start 27 ps late started 116 ps early. The aim took the divider's lateness from the reference source, while the phase error is taken at the output of the reference's kit buffer, which adds 96 to 141 ps over the corners. The aim run now measures the buffered reference edge, and the same runs then started at 1298 ps for a 1.3 ns aim.

## Kit resistor's range error while the operating point was sought

The aim run with the stand-ins at tt printed a range error of a kit resistor in the converter during gmin stepping, and then reached its operating point by source stepping. The lock run's ngspice check now passes such a range error only when a later line reports that a stepping method completed. Any other error line still fails the run.

## Stand-in fit stopped at 10 minutes

With about 14 simulations sharing 8 cores, the stand-in fit's ring run at ff_cold passed its 10-minute limit, and the bench stopped after its trim. The limit only has to catch a hung run, so it is now 40 minutes.

## Trim counts started too early

The first whole-PLL trim counted each code 4 ns after the DAC step. The tail current settles about 10 ns after a step of 128 codes, and the ring frequency creeps on for tens of nanoseconds more, so Kdac read 147 kHz per step against 227 to 239 kHz per step from settled counts. vprop settles about 40 ns after a hold starts, with a ripple near 75 MHz in the tail current. Each count now starts 12 ns after a DAC step and 40 ns after a hold starts.

## Lock run killed at 40 minutes

The first lock run at tt had not finished after 40 minutes and was stopped by its time limit. The PLL had about 1300 kit transistors, of which the converter held 600, and each Newton iteration cost about 7 ms of device evaluation. The converter was rebuilt with 292 transistors, the output divider's ripple chain is held still at ÷1, the feedback divider lost ten transistors, and the deck uses KLU.

## Tuning took 25 minutes

The first tuning deck measured every band at mid-code in one ngspice run, 35 transients of 45 ns, and took about 25 minutes at tt. It now follows the calibration's binary search, one short transient a step, and measures 8 ring periods instead of 20.

## Operating point with the logic outputs low

The ring started at 1430 MHz instead of 1190 MHz and slowed by 30% over 250 ns. The `d_cosim` outputs only take their values 10 ps after time 0, so the operating point saw every logic output low, `bias_en` included, and the DAC's filtered reference then charged from zero. Each output that resets high now passes through an OR with a start signal that rises at 20 ps, so the operating point sees the reset state.

## Device bypass gave a false operating point

With `.option bypass=1` the operating point of the whole deck ended true gmin stepping with the kit buffers' outputs at 0.84 V and `vcm` at 0.37 V. The same deck without bypass gives clean logic levels and `vcm` at 0.9 V. Bypass is off in every deck of the lock run.

## Pump code near the top of its range

With a 5 kΩ loop filter resistor the gain trim asked for pump code 57 of 63 at tt, which would leave no range at the slow corner. The resistor is now 10 kΩ with 0.5 pF, and the code at tt is 24.

## Run time at the corners

In the sign-off run, with eight benches sharing eight cores, the lock run took 26.5 minutes at tt, 22.4 at ss_hot and 31.9 at ff_cold, against 30 minutes a corner. It runs 22 reference cycles, two with the divider held and twenty closed, at 50 steps a ring cycle. Device evaluation of about 1000 kit transistors takes most of the time, and each time point needs about four Newton iterations.

## Behavioural stand-ins gave no speed-up

The fallback run with the behavioural ring and dividers of `benches/behavioural/` (`python3 benches/loop.py --behavioural`, fitted to the transistor ring's tuning runs) had not finished its 22 cycles at tt after 20 minutes and was stopped. The converter, pump, DAC and bias stay transistors in that run, and their device evaluation dominates, so the stand-ins save little. The two-run form now settles with them beside a shorter step on transistors alone, which together fit in the sign-off's time (see the section on the two-run form).

## Waveforms of the transistor cycles from lock

The ten cycles on transistors alone of the CI sign-off run on commit e04a9b5 (loop bench, schematic) were read at every corner from their lock plots. At tt the error falls from +20 to −72 ps and is still moving 1 to 3 ps a cycle at the end, so its 72.1 ps lock figure meets the row while the loop still follows the ring's creep. At ss_hot it falls steadily from +23 to −175 ps, each dn pulse takes vprop to about −75 mV, vprop returns to vcm over about 15 ns, and the tail current swings by about 4 µA a cycle. At ff_cold the error stays within −5 to +13 ps and vprop moves by under 4 mV, but the tail current rings by about ±0.5 µA near 150 MHz through the whole cycle, which the transconductor's output stage gives and which is not traced yet.

## Tail ripple between pulses

The run from lock also prints `tail_ring_na`, the largest oscillation of the tail chain's current (transconductor and DAC, `i(v.xpll.vtail)`) between PFD pulses, over every cycle of that run. The saved current also carries the ring's own switching current at the ring frequency, so it is first averaged over each ring cycle between rising edges of `v(xpll.clk)`, which the run now saves, and each mean is placed at its cycle's middle. From 10 ns after each reference edge to the next one, the figure is the largest difference between a cycle's mean and the mean over the 5 ns centred on it. Only ring cycles that lie wholly in that span are used, and only centres whose 5 ns fit inside them, so that no window reaches into the next pulse. A straight decay reads zero against a centred mean. A 5 ns window holds only three quarters of a 150 MHz period and keeps 30% of such a ring in its mean, so a 150 MHz ring of 1 µA reads about 680 nA and a 10 fC kick's ring of 1.6 µA about 1.1 µA. `benches/loopmeas.py` holds the measurement (`tail_ring`) and `tests/test_loopmeas.py` its tests. It has not yet run on a transistor run.

The first version of the measurement interpolated the ring-cycle means across the whole run and let a window end at the next reference edge. A decaying exponential alone then read 177 nA instead of about 8 nA (`tests/test_loopmeas.py`), because the ring cycle that holds the next edge carries the start of the next pulse and the interpolation pulled it into the last windows. Each span now uses only its own whole ring cycles.

## Model bench stopped at its time limit

The first CI run of this form shared 8 cores with about ten other simulations, and the model bench, whose block runs now include the creep and kick runs, reached its 20-minute limit at every corner and gave no figure. The loop bench came within a few minutes of its 90-minute limit. The limits are now 60 and 150 minutes, which only catch a hung run, and the CI run that followed took 89 minutes in all.

## Shorter trim counts

The trim's counts were shortened from 10 ns at the preset, 12 ns for Kdac and 20 ns for Kprop to 6, 8 and 12 ns, with the waits before them unchanged. Cut in the stored `trim.dat` of the CI run on commit 98766c8, spans 40% shorter moved no written code at any corner, and half-length spans moved the preset at ss_hot by one code, because the counts then start closer to the end of the settling. The short spans were then simulated in the order A, B, B, A at every corner (loop bench at tt, and its `--trim-only` runs at ss_hot and ff_cold with the sign-off's corner headers, schematic). Every written code is the same as the CI run's trim frequencies give with the present arithmetic (`model/trim.py`):

| Corner | Band | Preset | icp | m | Ki | Kdac sum | Kprop sum |
|---|---|---|---|---|---|---|---|
| tt | 5 | 1005 | 19 | 11 | 0 | 40 | 129 |
| ss_hot | 1 | 901 | 27 | 8 | 0 | 28 | 91 (92 from the CI run) |
| ff_cold | 12 | 1034 | 15 | 14 | 0 | 51 | 162 |

The extra A and B counts cost more than the short spans save:

| Trim deck | Simulated | CPU at tt |
|---|---|---|
| Spans as before, one count each | 194 ns | 306 s |
| Short spans, one count each | 166 ns | 187 s |
| Short spans, A, B, B, A | 268 ns | 425 s (410 s at ss_hot, 494 s at ff_cold) |

The CPU times come from runs on a shared machine, and the same deck can differ by tens of percent with its load.

In the loop bench at tt with the short spans in the order A, B, B, A, the locked run's fb edges moved by up to 1.31 ps from the CI run on commit 98766c8, because the trim's measured gains and the model's aim moved slightly although no code did. That is more than the 1 ps that a saving may move an fb edge, so the spans went back to 10, 12 and 20 ns, and the trim now counts each of them twice in the order A, B, B, A.

## Step after lock gave a larger model difference

To save the separate step run, the run from lock was given a second step after its twelve cycles in lock. Every later reference edge came 5.5 converter steps early (785 ps at tt, inside the phase-mode full scale of 7 counts), and the model was held to the 25 cycles from that step, started at the DAC word in force there. The cycles in lock ran exactly as before. Their fb and clk_out edges matched the CI run on commit 98766c8 to 0.0 ps, and lock_ps (24.29 ps), static_ps (−7.98 ps), spur_dbc (−50.83 dBc), power_mw (4.710 mW), tail_ring_na (1.66 nA) and the converter's counts and signs were unchanged (loop bench at tt, schematic). The model's largest difference on the step fell from 65.3 ps to 49.9 ps, but the step is smaller, so model_error_pct rose from 5.0% to 6.4%. At ss_hot (m = 8) the same step would be 0.57 ns, against 1.3 ns in the separate run. The run from lock then took 37 cycles on transistors and 1734 s of CPU, against 1778 s for the separate step run, its aim run and the twelve cycles from lock (145, 1064 and 569 s in the loop bench at tt with the trim above, schematic), so it saved almost nothing and put the cycles of both runs on one core in series. The separate 25-cycle step run therefore stays.

## Wander of the runs from lock

The twelve cycles on transistors from lock do not sit still. In the CI run on commit bdbd15a (loop bench, schematic) they moved within −24 to +2 ps at tt, −4 to +14 ps at ss_hot and −14 to +13 ps at ff_cold, and at ff_cold the error still rose by about 1 ps a cycle at the end. The same circuits in the CI run on commit 98766c8 gave 12.3 ps at ff_cold instead of 27.2 ps, because the trim's counts and the stand-in fits changed the start by a few picoseconds. A wander of 25 ps peak to peak is about 8 ps rms, against the model's 1.5 to 2.5 ps (`wander_ps`, noiseless, 2000 cycles) and the 3 ps that the relay's limit cycle may take from the jitter budget. Twelve cycles cannot tell a slow limit cycle from the hand-over after the settling run, so a longer run from lock is needed before the jitter estimate is built on the model.

## Ring creep after the start on the drawn ring

The transistor run from lock starts the ring from rest, as every lock-bench deck does. On the drawn ring the off bank plates settle through their weak holders within about 100 ns, and the ring speeds up meanwhile. The lock bench's creep run reads +0.061% per e-fold of running time at tt and +0.028% at ss_hot, against −0.347% with the first holders of 4 µm (loop bench on the circuits of commit 6c5b278 and of the first drawn ring, extracted ring). With the 4 µm holders the run from lock at tt drifted +96 ps in its first cycle and ended at +440 ps (lock 344 ps, model difference 38%). With the final 1.5 µm holders it drifts −35 ps in the first cycle, reaches −128 ps at the eighth and turns back to −118 ps at the twelfth, so the lock figure reads 81 ps and the static error −118 ps (loop bench, tt, circuits of commit 6c5b278, extracted ring). The same run at ss_hot stays within −4 to +7 ps. The ring runs for microseconds before lock on the chip, so the drift at tt belongs to the bench's start more than to lock, but it is 81 of the 100 ps that the row allows. The run from lock now holds the ring for five reference cycles before the loop closes and sets its word from a count over the last of them (see "Run from lock started off lock").

## Settling run still moving at ss_hot on the drawn ring

At ss_hot the settling run with the stand-ins moves about 5 ps a cycle through its last fourteen cycles (−57 to +13 ps), so its lock figure, 47 ps, is the window's drift (loop bench, ss_hot, circuits of commit 6c5b278, extracted ring). The model settles the same step within 20 ps in 41 cycles. The tail of that settling is the integral path's relay, whose gain at count 0 depends on where the word's fraction sits, so the stand-in run and the model part there. The figure passes but is not a settled loop.

## Transient operating points at ff_cold on the drawn ring

In the CI run on commit d2cf24a the trim deck at ff_cold (the whole PLL with the loop held open) failed gmin and source stepping on a singular node of the converter and fell back on a transient operating point, which had not ended after 34 minutes of CPU. The stand-in fit's ring deck behaved the same. On the schematic ring the same trim took 464 s in all. Every generated deck of the lock and model benches and of the stand-in fit now has 1 TΩ from every node to ground (`rshunt`), which carries under 2 pA and gives the converter's dynamic nodes a DC path. With it the CI's own ff_cold trim deck found its operating point at the first gmin stepping and ran to its end in about 8 minutes of CPU on the same loaded machine (run by hand on that deck), and the model bench's first ring deck at ff_cold took 19.0 s of CPU instead of 24.5 s, with its timed window 0.016% shorter in period. The lock bench at ff_cold with the shunt (`signoff sim signoff/ophid.toml loop --corner ff_cold` on commit 47cc8dd, extracted ring) then took 415 s for its block runs against 1164 s in the CI run, 452 s for the trim against 464 s on the schematic ring, and 203 s for the stand-in fit's ring runs against 185 s. It then met every loop row at ff_cold (lock 58.7 ps, static −93.1 ps, model difference 6.9%, spur −41.6 dBc, 7.77 mW, no count or sign miss, tail ring 13.5 nA; 2006 s of wall time and 4929 s of CPU), with the same start-up drift of its run from lock as at tt (−2 to −111 and back to −93 ps). Its block figures match the CI run's within 0.1% (Kdac counted 291.9 kHz in both, Kprop 4.162 against 4.161 MHz/µA), except the PFD's reset overlap in the pump deck, 86 ps against 81 ps. No model bench or whole CI run has been made with the shunt.

## Run from lock started off lock

In the CI try on commit 5e1073d the twelve cycles from lock drifted from −1 to −129 ps at tt and from −2 to −111 ps at ff_cold, and ended at −119 and −93 ps, so the run judged a loop that was still pulling in. Their code came from up to three open runs of the same deck, each counting the ring from 15 ns to 2 ns before the divider's release, 4 to 37 ns after the ring's start, and rounding the correction to whole codes. The drawn ring speeds up after its start while its off bank plates settle, so by the judged cycles it ran faster than counted. The count of each held reference cycle in the open run at code 871 (loop bench, tt, commit f009ed5, extracted ring) shows the shape:

| Ring age | Frequency | Against 1200 MHz |
|---|---|---|
| 4 to 37 ns, the count that set the code before | 1201.911 MHz | +0.159% |
| 19 to 39 ns | 1201.580 MHz | +0.132% |
| 39 to 59 ns | 1202.333 MHz | +0.194% |
| 59 to 79 ns | 1202.607 MHz | +0.217% |
| 79 to 99 ns | 1202.682 MHz | +0.224% |

The model's creep run on the tail chain in the same run gives the same shape (1233.93 MHz at 12 ns, 1235.28 MHz at 48 ns, 1235.46 MHz at 96 ns and at 192 ns). The early count therefore sat on the steep part of the creep, and the rounding to whole codes added up to 0.01%. The length of the count mattered only through its position, because its edges are interpolated. The trim counts its preset 5 to 15 ns after the ring starts, so the model's settled code carries the same offset, and at tt it lay 12 codes above the word that the settled ring needs.

The run from lock now holds the divider for five reference cycles instead of two. An open run of the same deck at the model's settled code counts the ring over the fifth held cycle, and the word is set from that count by the trim's Kdac to 1/256 of a step. The preset mode takes whole codes only, so the bench sets the filter's reset word, fraction bits included, by a defparam in a root module of its own (`transistor_logic_word.sv`), and `tests/test_lock_word.py` checks the DAC's mean code under `d_cosim`. The trim's Kdac is a secant over 256 codes around its own preset, and at tt it was 223.4 kHz per step against 239.4 kHz between the two counts 12 codes apart, so a correction of more than two codes is counted again at the new code. The first fb edge is moved by the fraction's share of a step over its time from the ring's start (−18.9 ps at tt). The run then closes the loop at a ring age of about 100 ns. At tt the two counts moved the word from 871 to 859 and then to 859.852, where the ring counted −0.016% at code 859. The run was made with a recount threshold of 8 codes, which took the same two counts. At ff_cold (loop bench on commit f009ed5, extracted ring) the count at the model's code 942 read +0.092%, +0.133%, +0.137% and +0.141% over held cycles 1 to 4 (ring age 19 to 99 ns), against +0.102% over the old window, and the word went from 942 to 936.059 and, after the second count read −0.008% at code 936, to 936.336. The two counts 6 codes apart give 298.1 kHz per step against the trim's 284.8 kHz. That run gave `lock_ps` 31.1 (58.7 in the CI try on 5e1073d), `static_ps` and `from_lock_static_ps` +15.8 (−93.1), `from_lock_wander_ps` 31.1, `settle_lock_ps` 17.7, `model_error_pct` 6.99, `spur_dbc` −64.2, `power_mw` 7.76, no count or sign miss and `tail_ring_na` 3.0, in 2935 s of wall time and 4887 s of CPU. Its cycles from lock run from +2.7 to −15.3 ps at the fourth and up to +15.8 ps at the last, the same shape as at tt.

The bench prints the last cycle's error of the run from lock (`from_lock_static_ps`) and its peak-to-peak error over the judged cycles, every cycle after the first (`from_lock_wander_ps`):

| Figure | Run | tt, commit f009ed5 | tt, CI try on 5e1073d | Limit |
|---|---|---|---|---|
| `step_ps` | step on transistors | 1297.9 | 1298 | ≥ 1000 ps |
| `settle_lock_ps` | settling, stand-ins | 25.2 | 25.2 | |
| `lock_ps` | settling and transistors | 27.8 | 82.8 | ≤ 100 ps |
| `static_ps`, `from_lock_static_ps` | transistors from lock | +12.9 | −119.2 | |
| `from_lock_wander_ps` | transistors from lock | 27.8 | not printed (−1 to −129 ps) | |
| `model_error_pct` | step on transistors | 8.38 | 8.4 | ≤ 20% |
| `standin_error_pct` | settling, stand-ins | 9.76 | | |
| `spur_dbc` | transistors from lock | −59.0 | −44.5 | ≤ −32 dBc |
| `power_mw` | transistors from lock | 6.04 | 6.05 | ≤ 24 mW (tt) |
| `count_misses`, `sign_misses` | transistors from lock | 0, 0 | 0, 0 | 0 |
| `tail_ring_na` | transistors from lock | 1.3 | 8.6 | ≤ 100 nA |

Both columns are extracted ring. The new column is the loop bench at tt (`signoff sim signoff/ophid.toml loop --corner tt` with `OPHID_LOCK_JOBS=2`). The settling and step runs are the same decks as before and give the same figures. The run from lock now starts at +3.1 ps (aimed at +0.8 ps), falls to −14.9 ps at its fourth cycle and rises to +12.9 ps at its last. Its DAC code stays at 860 for four cycles and then steps down to 857 and back to 858, because the integral path's count-0 step starts at one whole DAC step when the loop closes and halves only on alternating signs. The remaining wander therefore comes from the integral path's start rather than the word, and twelve cycles do not show where it settles. In its last cycles vprop returns from a spike of about 11 mV to vcm within about 10 ns, up and dn rise together in short reset pulses, and the tail current dips by about 1.3 µA at a pulse and otherwise holds within about 0.3 µA, a step of the DAC code included. ss_hot was not run with this change.

## Where the loop bench's time goes

The loop bench at tt on commit f009ed5 (extracted ring, at most two ngspice runs at once on a shared machine) took 2934 s of wall time and 4710 s of CPU. Each deck's CPU comes from the bench's own log. The trim deck is one run, and its spans are split by their share of its 320 ns, which is only an estimate because the held pump costs more a nanosecond than the idle ring.

| Step | Decks | Simulated | CPU | Read by |
|---|---|---|---|---|
| Band search on the tail chain | 6 tuning decks | 7 × 20 ns | 90 s | trim's first preset |
| Model block runs | ring grid (4 decks) | | 217 s | model fit |
| | held-pump counts (`ring3.sp`) | 2 runs | 29 s | Kprop of the model |
| | pump, converter, divider | | 80 s | model fit |
| | ring creep | 200 ns | 98 s | model against the step run |
| | proportional kicks | 17 kicks | 295 s | model's proportional path |
| Stand-in fit | 5 ring codes and the divider, whole PLL | | 191 s | settling run |
| Trim, loop open | preset span | 16 of 320 ns | about 26 s | preset |
| | Kdac spans, A, B, B, A | 84 of 320 ns | about 136 s | Kdac, m, Ki |
| | Kprop spans and idle counts | 220 of 320 ns | about 357 s | icp |
| Settling run | aim run, stand-ins | 74 ns | 61 s | step aim |
| | 58 cycles, stand-ins | 1220 ns | 950 s | `lock_ps`, `settle_lock_ps` |
| Step on transistors | aim run | 74 ns | 121 s | step aim |
| | 25 cycles | 560 ns | 1065 s | `step_ps`, `model_error_pct` |
| Run from lock | two open counting runs | 2 × 134 ns | 390 s | word and fb aim |
| | 5 held and 12 closed cycles | 360 ns | 600 s | `lock_ps`, static error, wander, spur, power, converter, tail |

The settling run and the step on transistors are the longest chains of the judged runs (1011 and 1186 s), and the run from lock comes to 990 s. Before, it took one to three aim runs of 74 ns (121 s each at tt) and 300 ns from lock, an estimated 740 s with two counts, so the change adds about 250 s of CPU at tt but stays below the step run's chain, which sets the wall time of the judged runs when they run side by side. The model fit no longer runs its three check runs against direct counts (preset ± 128 and a point off the grid), which only the model bench reads, and which saved about 40 s on the fit's longest chain (estimated from the two runs left in `ring3.sp`). Every other deck feeds a row. The time goes to the three judged runs (3187 s, 68%), the trim (519 s) and the model fit (719 s), and within the trim most of it to the Kprop spans.
