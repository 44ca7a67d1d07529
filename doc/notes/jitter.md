# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so OPHID's integrated random jitter is an estimate. The model bench builds it at every corner from the extracted ring's impulse sensitivity, the `.noise` of the ring's devices at points of its cycle, the `.noise` of the ring's bias, the edge noise of the dividers, output buffer and PFD, the pump's noise while up and dn are both on, the converter's own noise, the ring's supply pushing, and the loop model's transfer of each source to the output. It prints `rj_ps`, the largest of N = 12, 13, 18, 23 and 24, together with each source's share at that N. Its log says that the figure is an estimate. The code is in `model/noise.py` (the ngspice decks) and `model/jitter.py` (the arithmetic), and the bench calls both from `random_jitter` and `added_sources` in `benches/model_bench.py`.

All jitter is given in seconds at the ring's output, integrated from 10 kHz to 25 MHz. The output divider passes the ring's timing unchanged and adds its own edge noise, as does the output buffer.

## Sources

| Source | Printed as | Simulated by | Reaches the output through |
|---|---|---|---|
| Reference, a 50 MHz crystal oscillator at −150 dBc/Hz at 10 kHz, falling 20 dB a decade to a −160 dBc/Hz floor | `rj_reference_ps` | the stated crystal, not simulated | H |
| The ring's own devices (inverters, starvers, stop switch, bank switches and holders) | `rj_ring_ps` | charge kicks on the extracted ring, and `.noise` at 16 points of its cycle | 1 − H |
| Tail: bias core, DAC, transconductor and their mirrors | `rj_tail_ps` | `.noise` of `ifix` at each N's preset | 1 − H |
| The ring's fixed share and bias mirrors: the bias block's `ib_ring` output, the tail diode and its half copy, the nMOS diode on `ifix`, and the pMOS bias pair on `pbias` | `rj_fixed_ps` | `.noise` of `ifix` and `pbias` at each N's preset | 1 − H |
| Pump and R, with the pump idle | `rj_pump_ps` | `.noise` of `ifix` | 1 − H |
| Integral relay and the DAC's ΣΔ | `rj_loop_ps` | the model's noiseless lock, 4000 cycles, second half | directly |
| Feedback divider: the retiming flop's output `fbb` and the `fb` inverter | `rj_fbdiv_ps` | edge noise at the crossings of one `fb` rise | H |
| PFD: both paths from `ref` and `fb` to `up` and `dn`, and from the split reset (`rstu`, `rstd`) to their falls | `rj_pfd_ps` | edge noise at 16 crossings of one reference cycle | H |
| Converter: its comparator and the kT/C of its integrating node `vc` | `rj_t2d_ps` | `.noise` of the comparator at its balance, and the count's change at the in-lock error | H |
| Output divider at divide by 2: the retiming flop's output `rb` and the output gate `dclk` | `rj_postdiv_ps` | edge noise at the crossings of one `dclk` rise | directly |
| Output buffer: `mid` and `clk_out` into 50 fF | `rj_outbuf_ps` | edge noise at the crossings of one `clk_out` rise | directly |
| Pump with up and dn both on in the reset overlap | `rj_overlap_ps` | `.noise` of the current into a held `vprop`, for the fitted overlap each cycle | 1 − H |
| Supply, 1 mV rms white from 10 kHz to 25 MHz on the 1.8 V rail | `rj_supply_ps` | the ring in its chain at vdd ± 5 mV | 1 − H |

The sources add in power. The reference, feedback divider, PFD and converter act at the phase detector, so their timing reaches the output through H (in phase, N²·|H|² in power at the ring's frequency, which is the same timing). The ring's own sources and everything that moves its frequency reach it through 1 − H. The output divider and buffer come after the loop and add their edge noise directly.

## Ring

The ring runs inside the model's tail chain (bias block, idle pump, transconductor and DAC, as in the model's kick runs) at the band and preset of N = 24, with 200 steps a ring cycle. A first short run times the ring as the model's ring runs do (rises 3 to 11). From its eighth cycle on, 24 kicks of 2 fC, each a 10 ps triangle, go into node `n1`, one every 2 + 1.5/24 timed cycles, so that the kicks walk one and a half times through the cycle and still cover it when the timed period is 1% off. The bench stops with an error when the kicks leave a gap of more than 0.12 of the cycle. The same deck runs once with +2 fC and once with −2 fC, and half the difference of the `n1` rises is the kicks' effect alone, because both runs carry the same source breakpoints. A kick's edge delay is the change of that difference from the last rise before the kick to the last rise before the next kick, at least 0.9 cycles after it. Read at the first rise after a kick, the delay was up to 40% short for kicks just before a rise, and the second and third rises agreed within 1.4% (scratch run at tt on the extraction). The edge delay per charge lies between −0.91 and +1.10 ps/fC at tt and between −1.26 and +1.41 ps/fC at ss_hot.

The cycle before the first kick gives the voltages of `n1`, `n2` and `n3` at 16 equally spaced phases. At each phase a DC deck holds the three nodes at those voltages with sources and runs `.noise` of the current into `n1` from 10 kHz to 100 MHz. Only the devices of the first stage are kept, found in the extracted netlist by a drain or source on `n1`, `vp1`, `vn1`, `s1` or a plate of the first bank. Their white noise is taken at 100 MHz without the flicker term, and their flicker term at each frequency of the sweep. The stages are alike, so the three nodes give three times the first stage's power.

With h(τ) the edge delay per charge at phase τ and S_d(τ) the noise current of device d into `n1`, the white FM is c = 3·⟨h²·Σ S_d⟩/2 seconds per second, where ⟨⟩ is the mean over the cycle, and the flicker timing spectrum is 3·Σ_d ⟨h·√S_d,flicker(τ, f)⟩² / (2πf)². A device's flicker is slow against the cycle and flows into `n1` with one sign, so only the mean of its product with h survives, device by device.

Each operating point starts from the node voltages of a first one (`.nodeset` from a separate operating-point deck), because from scratch every one needed gmin stepping at about 6 s of CPU. KLU is off in the noise decks.

Every N uses the ring's figures from the N = 24 preset. The white FM is scaled by the ring current of N = 24 over that of the N, which is half the tail current plus the fixed share, because a ring's timing variance per second goes as 1/I. The flicker's relative frequency noise does not depend on the current, so it is used as it is. The presets of every N lie near mid-window, and their ring currents differ by 6% at tt.

## Bias

At each N's preset code, the same held chain gives `.noise` of `ifix` (the chain's `ib_ring` net) and of `pbias`, and its operating point at the code and at ±64 codes. The ring's frequency follows `ifix` at Kvco,I / (dV_ifix/dI_tail), with Kvco,I from the model's ring fit at that N's band and preset. The devices on `pbias` move only the pMOS starvers, so their voltage noise is taken at half that sensitivity, over dV_pbias/dV_ifix. Each device's share of the `ifix` noise is sorted by its instance into the tail, fixed-share and pump lines. The ring's bias diodes are stacks of units in series, so the sorting follows each stack through its inner nets and puts every unit in its diode's line.

## Edges of the dividers, buffer and PFD

A timing edge moves when noise charge reaches its node while the node swings from its rail to vdd/2. For a node that carries a current I at the crossing, reaches it with slope s and collects a white noise current of one-sided density S_w, the window is τ = (vdd/2)/s and the edge's variance is S_w·τ/(2I²). A slow (flicker) noise current δi moves every edge by δi·τ/I, so it adds (τ/I)²·S_fl(f) to the edge sequence's timing spectrum. Each node along a path adds in power.

Each block runs one short transient with the ring's clock at 1.2 GHz from a kit buffer, or with one reference edge for the PFD:

| Block | Deck | Crossings |
|---|---|---|
| `fbdiv` | `edge_fbdiv.sp`: N = 12, released from `sync` after 3.5 cycles, `fb` loaded with 10 fF | `fbb` fall, `fb` rise, at the first `fb` rise after the release |
| `postdiv` and `outbuf` | `edge_output.sp`: divide by 2, the buffer into 50 fF | `rb` fall, `dclk` rise, `mid` fall, `clk_out` rise, after eight clock cycles |
| `pfd` | `edge_pfd.sp`: `ref` and `fb` from kit buffers 1 ps apart, the real pump, transconductor and converter load on `up` and `dn` | `yu`, `pu`, `upb`, `up` and `yd`, `pd`, `dnx`, `dn` on both rises, then `rstu`, `pu`, `upb`, `up` and `rstd`, `pd`, `dnx`, `dn` on both falls |

The feedback divider's earlier cells are retimed by its `fb` flop, so only that flop and the `fb` inverter time the edge. The PFD's shared reset nodes (`rst`, `rstb`) move both outputs alike and leave the pump's net charge unchanged, so only the split reset counts.

At each crossing a DC deck (`hold_*.sp`) holds every node of the transient deck at its voltage at that instant, apart from the nodes of its own voltage sources, and runs `.noise` of the current into the crossing node's holder from 10 kHz to 1 GHz. The holder's DC current is I. The white density is the value at 1 GHz, and the rest at each frequency is the flicker. A crossing counts only when the node then reaches within a tenth of vdd of the far rail within 300 ps, because the `fbdiv` flop's output dips to about vdd/2 at every `clk` rise while it holds high (see the dividers' notes).

The feedback divider and PFD give one such edge set every reference cycle, a timing sequence at 50 MHz whose one-sided spectrum is 2σ²/50 MHz plus the flicker term. The output divider and buffer give one per output cycle at half the ring's frequency. The edge runs are made at the N = 24 clock, and every N uses them.

## Pump in the reset overlap

While up and dn are both on, during the fitted reset overlap T (110 ps at tt) of every reference cycle, the pump's two sources and switches drive their noise current into `vprop`. The deck `overlap.sp` holds up and dn on through kit buffers, holds `vprop` at `vcm` through an ammeter, and runs `.noise` of that current at each N's pump code. The noise flows for a duty D = T·50 MHz, so its white part S_w (at 1 GHz) acts as a continuous D·S_w and its slow part as D²·S_fl(f). That current reaches the tail through Gm·R and the ripple pole, so the ring's relative frequency noise is

S_y(f) = (Kvco,I·Gm·R / f0)²·(D·S_w + D²·S_fl(f)) / (1 + (2πf·τ_ripple)²)

with Kvco,I, Gm·R and τ_ripple from the model's fits at the corner. It then reaches the output through 1 − H as every other source on the ring's frequency. The idle pump's own noise stays in `rj_pump_ps`.

## Converter

The converter moves the loop only through its count and its sign. Its count is max(0, floor(x + offset)) with x the error in steps of m/(64·gain·f0), about 200 ps at N = 24, and with the fitted offsets the first count lies 80 to 400 ps from zero error. Its own noise referred to the error is σ = √(kT/C + v_c²)·C/I1, with the integrating node's C = 205 fF, its charge current I1 = 20 µA, and v_c the comparator's input-referred noise. `comparator.sp` copies the comparator, its bias and its trip level from the `t2d` cell, balances it with a DC sweep of its input, and takes the output noise from 10 kHz to 10 GHz over its DC gain. A noise σ moves the count only when the in-lock error lies within about σ of a count boundary b, and over a Gaussian in-lock error of rms e each boundary adds a timing variance of step²·p(b)·σ/√π per conversion. The bench takes e as the estimate of that N before this source, and carries the added variance, white at 50 MHz, through H. That is an upper bound, because the count reaches only the integral path, whose corner lies far below the loop's. The sign comes from the arbiter on the first rises of up and dn, whose edge noise is of the PFD's order (0.1 to 0.2 ps) against several picoseconds of in-lock error, and it is argued, not simulated.

## Supply

The bench runs the ring inside its chain (bias block, idle pump, transconductor, DAC and ring, every block on the one rail) at the N = 24 band and preset, at vdd − 5 mV and vdd + 5 mV, and times it as the model's ring runs do (`supply_low.sp`, `supply_high.sp`). The pushing k = d ln f / d vdd carries the rail's 1 mV rms, white over 10 kHz to 25 MHz, into S_y = k²·(1 mV)²/(25 MHz), which reaches the output through 1 − H. Every N uses the pushing of N = 24. The dividers' and buffer's delay also follows the rail, which is left out.

## Loop

A reference tone reads H to a few percent, which cannot resolve 1 − H far below the loop's corner, where flicker matters most. Read that way, |1 − H| at 10 kHz came out near 0.05 instead of 0.001, and `rj_ps` read 50 ps at tt instead of 26 ps. The bench therefore runs each N's locked loop for 2^18 cycles with the bandwidth rows' in-lock noise (white FM of 6.5e-16 s and the crystal floor's 0.225 ps) and two sets of 17 tones, from 10 kHz to 22 MHz:

- 1 ps phase tones on the reference, which give H at their own bins;
- timing tones on the ring, each 7% above a reference tone, which give 1 − H at their own bins.

A ring tone's size is 1 ps over a proportional-only guess of |1 − H|, up to 1 ns, so that each leaves about 1 ps or less at the output. The reference goes through |H| and every other source through |1 − H|, each interpolated as a power law between its tones. The bench uses the loop at each N's own band and preset, as the calibration picks them.

With the count-0 step's floor at 1/256 of a DAC step the ring tones showed a loop that acts almost as a proportional one from about 20 kHz to its corner. At tt and N = 12 |1 − H| was 0.001 at 11 kHz, 0.013 at 43 kHz and 0.082 at 160 kHz, which rises about as f, not as f². A relay of step d = 1/256 of a DAC step in 6 ps of in-lock error has an effective β of about 0.002 to 0.003, a third of the designed 0.0069, and the proportional gain in lock is 1.22 times the trim's at tt, so the integral path took over only below about 80 kHz, against about 270 kHz at the design point. The floor is now 1/128 with a doubling of d after 16 count-0 results of one sign (loop model notes, section Count-0 step in lock).

The bench prints `integral_corner_khz`, the frequency where the log-log slope of |1 − H| on the ring tones falls through 1.5, which is where |1 − H| turns from rising as f² to rising as f. It is the lowest over N. With the larger in-lock error that the estimated noise itself gives, the relay's gain would fall, so the estimate is optimistic in that respect.

## Results

The figures below come from `signoff sim signoff/ophid.toml model --corner C -j 1` with `OPHID_WORKERS=1`, on the extracted ring with the other blocks as schematics, on a machine shared with other runs. The runs at tt and ss_hot are on commit 3f6b49e and the run at ff_cold on 763edaf, which changes only the plot. All are in ps rms from 10 kHz to 25 MHz at the worst N.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `rj_ps` | 31.97 | 32.50 | 37.53 |
| worst N (`rj_n`) | 12 | 12 | 12 |
| `rj_reference_ps` | 0.08 | 0.08 | 0.08 |
| `rj_ring_ps` | 3.11 | 3.05 | 3.45 |
| `rj_tail_ps` | 6.22 | 6.09 | 7.62 |
| `rj_fixed_ps` | 25.35 | 19.98 | 34.67 |
| `rj_pump_ps` | 0.63 | 0.63 | 0.75 |
| `rj_loop_ps` | 1.37 | 1.15 | 1.75 |
| `rj_fbdiv_ps` | 0.04 | 0.05 | 0.04 |
| `rj_pfd_ps` | 0.05 | 0.08 | 0.04 |
| `rj_t2d_ps` | 0.00 | 0.05 | 0.70 |
| `rj_postdiv_ps` | 0.08 | 0.13 | 0.08 |
| `rj_outbuf_ps` | 0.02 | 0.04 | 0.02 |
| `rj_overlap_ps` | 0.20 | 0.25 | 0.19 |
| `rj_supply_ps` | 18.13 | 24.67 | 11.50 |
| Ring's white FM at the N = 24 preset (dBc/Hz at 1 MHz) | −100.9 | −98.9 | −102.3 |
| White edge jitter a cycle, fbdiv / PFD / postdiv / outbuf (fs rms) | 102 / 142 / 176 / 51 | 143 / 207 / 282 / 74 | 118 / 118 / 179 / 42 |
| Reset overlap (ps) | 110 | 145 | 86 |
| Supply pushing at the N = 24 preset (MHz/V) | 723 | 962 | 439 |
| Converter noise at its input (ps rms) | 3.91 | 4.26 | 3.81 |
| CPU of the added sources (s) | 42 | 36 | 40 |
| CPU of the whole estimate (s) | 287 | 282 | 288 |

The specification's 15 ps is missed at every corner, and so is the stretch target of 12 ps. Two sources set the total: the ring's fixed share (20 to 35 ps) and the supply (11.5 to 24.7 ps), and each alone misses the specification at two corners or more. Against the jitter budget in the architecture, the dividers and buffer (0.1 ps together against 2 ps), the pump and R with the overlap (0.7 to 0.8 ps against 3 ps), the relay and ΣΔ, the ring and the reference lie inside their lines. The tail is over its 4.5 ps by 1.6 to 3.1 ps, and the supply is over its 3 ps by a factor of 4 to 8. The converter moves the loop only at the N whose converter step is short, where the first count lies within about three in-lock rms of zero error: N = 18 to 24 at tt (1.4 to 1.5 ps) and N = 24 at ss_hot (2.5 ps), against 0.7 ps at ff_cold's worst N. Those figures scale with the in-lock error, which the supply and the fixed share inflate today. N = 12 is the worst N at every corner.

With the count-0 step's floor at 1/128 and its doubling after 16 results of one sign (loop model notes, section Count-0 step in lock), the same bench on commit aaff533 (extracted ring, `OPHID_WORKERS=1`) reads `rj_ps` 24.68, 20.11 and 33.54 ps at tt, ss_hot and ff_cold, still at N = 12, with `rj_fixed_ps` 23.69, 18.91 and 32.48 ps, `rj_tail_ps` 6.06, 6.02 and 7.45 ps and `rj_loop_ps` 1.37, 1.15 and 1.79 ps. `integral_corner_khz` reads 102, 81 and 171 kHz, against 51, 40 and 78 kHz for the floor of 1/256 in the loop model's sweep. The larger integral gain suppresses the flicker of the fixed share below the corner, which takes 1.6 to 2.2 ps off the total, and the fixed share still sets the figure.

The added sources cost 36 to 42 s of CPU a corner, in ten decks: the feedback divider's edge transient takes about 10 s and the two supply runs of the extracted ring 15 to 18 s, and every `.noise` deck takes under 3 s. The whole estimate now takes 282 to 288 s a corner, of which the two kicked transients are about 190 s.

The plot shows the spectrum at the output by source at the worst corner and N (ff_cold, N = 12, from the run in the table, commit 763edaf). Its generator is `plot_phase_noise` in `benches/model_bench.py`, which writes `phase_noise.png` into the run folder.

![Estimated phase noise by source](../phase_noise.png)

## Design failures

### The ring's supply pushing sets a third of the jitter

The ring in its chain rises by 0.6 to 0.8% in frequency per 10 mV of the rail at tt and ss_hot (723 and 962 MHz/V at the N = 24 preset), so the datasheet's 1 mV rms on the rail gives 11.5 to 24.7 ps through 1 − H against the budget's 3 ps. A scratch run at tt on the extraction with the ring alone on a separate rail read 60.0 %/V, and with every other block on the moved rail and the ring held read 0.1 %/V, so the pushing is the ring's own. Its stages are starved lightly, and an inverter's delay follows its supply. The fix belongs to the ring and its supply, not to the estimate: a regulated ring supply with at least 18 dB of rejection up to 25 MHz at ss_hot, or a much smaller rail noise stated in the datasheet. Starving the ring harder would cut the pushing, but it raises the ring's sensitivity to its tail current. The drift rows of the range bench point at the same cause.

### The converter had no operating point

The first comparator deck held the whole `t2d` cell idle and ran a DC sweep. ngspice failed dynamic and true gmin stepping and source stepping on the cell's flops and dynamic nodes, and its transient operating point ran past the 60 s CPU limit (scratch run at tt on the schematic). The deck now copies the comparator, its bias mirror, the start level and the trip level from the `t2d` cell by instance name, which converges in under 1 s.

### Held nodes in parallel with sources

The first hold deck held every node of the PFD's transient, including `bias_en` and the other nodes that the deck drives with its own voltage sources, and the operating point failed with source stepping (scratch run at tt on the schematic). Nodes driven by a voltage source of the deck are now left to that source.

### A dip read as an edge

The first edge search took the first fall of `fbb` through vdd/2 after the divider's release, which was the dip at a `clk` rise described in the dividers' notes, 7.5 ns before the real edge (scratch run at tt on the schematic). Its slope and current belong to no edge. A crossing now counts only when the node reaches within a tenth of vdd of the far rail within 300 ps.


### The ring's fixed share sets the jitter

The fixed share dominates at every N and corner. Its noise is the voltage noise of the one 5/0.3 µm nMOS diode on `ifix` (93% of the `ifix` noise at 10 kHz at tt), with the pMOS pair on `pbias` next, and that voltage drives the gates of all 60 starvers. The relative noise of the whole starving current is therefore that of one short device. At tt its Si/I² is about −131 dB/Hz at 1 MHz, or −138 dB/Hz as s²·Si/I² with s ≈ 0.4 at the N = 24 preset, where the tail budget allows −150 dB/Hz. The tail-noise testbench does not see it, because it measures only the current into the tail pin. The fix belongs to the ring's bias (a diode and `pbias` pair of much larger area and length, or a filtered gate that leaves the proportional path's bandwidth alone) and is not made here, because the estimate changes no circuit of the loop. The ring's bias diodes have since been rebuilt as stacks of 64 starver units, which lowers the starving current's noise by 13 to 14 dB at 0.1 MHz (see the ring notes). The figures in this note come from before that change.

The first attempt at the fix stacked the ring's bias diodes (eight parallel stacks of eight starver units for the `ifix` diode and its copy, two of two for the `pbias` diode) and doubled the tail pair's length and width (ring notes, "Bias noise and the stacked bias"). With it drawn, the model bench of the CI try on commit 2108e36 (a clean clone, `CI=true bash .ci/run`, extracted ring) read:

| Figure (ps rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `rj_ps` | 19.01 | 25.27 | 12.89 |
| `rj_fixed_ps` | 4.97 | 4.65 | 5.72 |
| `rj_supply_ps` | 16.91 | 23.76 | 8.53 |
| `rj_tail_ps` | 6.32 | 6.44 | 6.89 |
| `rj_ring_ps` | 2.88 | 2.90 | 3.15 |
| every source but the supply | 8.67 | 8.62 | 9.67 |
| `integral_corner_khz` | 142 | 81 | 11 |

The bias line fell from 20 to 35 ps to 4.7 to 5.7 ps, still over its 4 ps line, and the supply then set the figure. The same CI try stopped the loop bench at ss_hot in its trim, because the larger bias settles more slowly after a DAC step than the trim's 12 ns wait, so the ring keeps the first cut's bias and this fault stays open. The ff_cold corner of 11 kHz is N = 12 alone (the other N read 177 to 186 kHz), where the slope test met a noisy tone below the corner.

### Reference tones could not resolve 1 − H

The first version of the estimate took 1 − H from reference tones and gave 50.0 ps at tt (N = 12), almost all of it from flicker below 100 kHz, where a few percent of error in H was taken as 1 − H. A second version took H as 1 − (1 − H) from the ring tones alone, which put a notch near 4 MHz and read the reference 0.3 ps instead of 0.1 ps, because the two transfers of the sampled loop do not add to one exactly. Both transfers now come from their own tones in one run.

### Kicks that stayed at one phase

The first runs spaced the kicks by 2 + 1/24 cycles of the nominal period, 1/(N·50 MHz). At ss_hot the ring in the chain ran 849 ps against 833 ps, so each kick came 0.004 of a cycle later than the one before instead of 0.042, and all 24 kicks landed within a tenth of the cycle. The sensitivity read −0.60 to −0.07 ps/fC, and the ring's white FM came out 7 dB low (model bench, ss_hot, extracted ring). The kicks were then spaced by 2 + 1/24 cycles of the ring's own period, timed from its rises 3 to 11. The ring still slows by about 0.3% after that at ss_hot, so the kicks covered only 0.85 of the cycle, and the new gap check stopped the bench (model bench, ss_hot, extracted ring). A walk of 1.5 cycles in 24 kicks covers the cycle for any timing error up to about 1%.

### Port nodes of the ring

`v(xvco.ifix)` is not a node of the chain, because `ifix` is a port of the ring and takes the name of the chain's net (`ib_ring`). Internal nodes such as `xvco.pbias` and `xvco.n1` keep their hierarchical names in the extraction.
