# Loop model

The loop model (`model/`) steps the PLL one reference edge at a time. Its parameters are fitted at the corner it runs in, from short ngspice runs of the transistor blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so no number is carried over from an earlier run. The bench `model` (`python3 benches/model_bench.py`) fits the blocks, trims the loop at every N and prints the bandwidth, peaking, relock, settling, wander and damping figures. The lock run (bench `loop`) calls the same fits and runs the model on its own step, preset and codes.

## Equations

Between two reference edges the ring runs at

f = f(band, I_tail) · (1 + κ · ln(t_run / t_count)) + Kvco,I · i_p(t)

where I_tail is the DAC current of the code that the ΣΔ gives plus the transconductor's standing current, and i_p(t) is the tail current that the PFD pulses of the last 50 ns still drive through the transconductor. The fb edge is the N-th ring edge after the previous one, plus the divider's clock-to-fb delay, and the phase error is e = t_fb − t_ref (positive when fb is late).

Each PFD pulse adds the tail current that the kick runs recorded after a pulse of the same error, counted from its leading edge. Between two recorded errors the records are interpolated linearly in e, and the result is scaled by the pump code and by Gm·R against the values of the runs. A pulse therefore moves the ring by Kvco,I · Q_tail(e) cycles in all, where Q_tail is the recorded tail charge, and the record also carries its timing. A one-pole path would give Q_tail = Gm·R·Icp·e. The records differ from that in three ways, and the loop sees all of them.

- The shorter of the two PFD outputs turns its pump switch on only partly, so within about ±50 ps of zero the pump's charge grows about twice as fast as Icp, and at e = 0 a net dn charge remains.
- The transconductor's output starts 1.5 to 3 ns after the pulse and falls at a limited rate, so an up pulse gives more tail charge than Gm·R times the pump charge and a dn pulse less.
- At ss_hot 4% to 23% of the tail charge of a pulse of 1 to 4 ns comes after the next reference edge.

The creep term is used only when the caller gives the ring's running time. t_run is the time since the ring started and t_count the running time at which the preset was counted, so the ring runs at its counted frequency at t_count and speeds up by κ per e-fold of its running time after it. Params without kick runs (the nominal plant and the made-up rings of the tests) get a one-pole table instead, the pump charge Icp·e plus (Iup − Idn) times the reset overlap, times Gm·R, settling with the ripple pole τ.

The converter turns |e| into a count

c = floor(g · (64/m) · fvco · |e| + c0)

with its own offset c0 for up and dn, full scale 7, and ovr when the trip would come after the window closes at 0.75 Tref. The sign is 1 for a late fb. The count reaches the filter at the next reference edge, and the new DAC code drives the ring from that edge on.

The filter (`model/logic.py`) mirrors the RTL's `ophid_filter` bit for bit: an 11.8 word clamped to 64.0 and 1983.0, a count-0 step d that starts at 256 LSB (one DAC step), moves the word by the d held before each result, halves at each reversal of the sign of count-0 results down to 2 LSB (1/128 of a step), doubles up to 256 LSB after 16 count-0 results of one sign in a row, and returns to 256 LSB on closing, on wake, on ovr and on any count of 2 or more. A count c ≥ 1 moves the word by sign·(c·64·2^ki + d). A first-order ΣΔ of the fraction gives the DAC code. `logic.FRACTION` holds the number of fraction bits, and code that converts between the word and DAC codes must use it.

## Fits

| Parameter | Block run | Fit |
|---|---|---|
| f(band, I_tail) | bias, idle pump, gm, idac and vco as in the lock run's tuning deck, 30 fF on `clk`, bands 0, 2, 8, 16, 24 and 31 at codes 256, 1024 and 1791, band 4 at 256 and 1791, and four more points (24 in all), 8 periods after 3 | period = A(x) + √band·B(x) + band·C(x), x = ln(I/100 µA), A, B and C quadratic |
| I_tail(code) | the same runs | offset + slope·code (+ band) |
| Kdac, Kprop check | the same chain at the N = 24 preset ± 128 codes, with the pump's up and then its dn held at code 4 through the PFD's hold ports, and at band 13, code 700. The model bench runs only the two held-pump runs | compared with the fit, not used by it |
| Gm·R | the held-pump runs | tail current change over twice the held pump current |
| Icp per code, up and dn | forced pump with `vprop` held at `vcm`, codes 8, 24 and 63 | slope of a line |
| Reset overlap | PFD into the pump and the gm, ref and fb 1 ps apart | overlap of `up` and `dn` at vdd/2 |
| R and τ of `vprop` | AC impedance of `vprop` with the pump idle and the real gm on it | low-frequency value and −3 dB point, used only by the one-pole table |
| Ring creep κ | the chain of the ring runs at the N = 24 preset, one run from the ring's start, timed over 24 periods from 12, 24, 48, 96 and 192 ns after it, 30 steps a period. Only the lock run fits it | slope of ln f over ln t_run |
| Proportional kicks | the same chain with the ring stopped, whose tail diode still carries the DAC and transconductor current, the pump at the code of the N = 24 trim, one PFD pulse per run from the operating point, 15 errors from −4 to +4 ns, dense near zero, 20 ps steps | tail current above its level before the pulse, integrated from the leading edge on a 0.1 ns grid for 50 ns |
| T2D gain and offsets | one transient of 10 errors from 0.2 to 1.6 ns, both signs, at 1.2 GHz, m = 16, N = 24 | least squares through c + 0.5 of the counts 1 to 6 |
| fb latency and delay | fbdiv at 1.2 GHz, N = 24, sync released between clock edges | whole ring cycles and the remainder |

The trim (`loop.trim`) picks the band as the calibration does, presets the word to the code for N·50 MHz, and takes Kdac from the fitted ring at the preset ± 1/16 of full scale and Kprop from the held pump at code 4. It turns both into the counts that the calibration takes (`trim.trim_counts`), the Kdac difference over 16 reference cycles and the Kprop difference over 32, each rounded to a whole count, and writes icp, m and ki from them with the RTL's integer arithmetic (`trim.counted_codes`, α = 0.20, ζ = 1.2). The lock run uses the same functions. α and β are those of the written codes on the fitted ring, so the bandwidth and ζ figures carry the quantization of the counts and codes. Because the counts are rounded, the extra ±1 count that the phase of a count window can add on chip is not in the figures. `tests/test_model.py` runs three cold starts of the RTL around the nominal plant and checks that the held counts last 32 cycles, the others 16, and that the written codes equal `trim.counted_codes` of the RTL's own counts.

Each ring run ends at its eleventh rise (`.option autostop` with a `.meas` on that rise), and its stop time only bounds it. The model bench calls `blocks.fit(..., creep=False, checks=False)`, which leaves out the creep deck and every direct count but the held-pump pair, because its loop never starts the ring and the lock run checks the fit against the direct counts. The creep then stays 0, and the bench's figures do not change (see Run time). The block decks run three at a time (`OPHID_WORKERS` sets fewer on a smaller machine), each as soon as the results it needs are in, and the 17-point ring grid is split into three decks. At tt they add up to 588 s of simulation and take 322 s of wall time, and the chain of the first ring run, one grid deck, the direct counts and the kick runs sets that time (loop bench at tt on commit 134c521, schematic, with one model bench beside it). Three workers are enough, because from three on the longest chain of dependent decks sets the wall time. The kick runs need their 20 ps step, because with 50 ps the charge of the short pulses near zero changed by up to 3 fC and was no longer monotonic in e, while 10 ps gave the same charges as 20 ps within 0.2 fC (scratch runs at tt, schematic). A failed simulation, a failed measure or a garbled result stops the bench with a non-zero exit.

## Interface

The constants that the fits, the trim and the loop share are in `model/constants.py`, and the calibration's count arithmetic is in `model/trim.py`, which imports nothing else of the model. `model/blocks.py` calls the trim of `model/loop.py` to place its direct counts and kick runs, and `model/loop.py` never imports `model/blocks.py`. The lock run imports the model as follows.

| Call | Returns |
|---|---|
| `blocks.fit(corner_name, vdd, header_path, netlist_path, folder, log=print)` | a `blocks.Params` of the fits, after running the block decks in `folder` |
| `loop.trim(params, n)` | dict with `band`, `integ`, `icp`, `ratio`, `ki`, `kdac_hz`, `kprop_hz_per_a`, `alpha`, `beta`, `kdac_count`, `kprop_count` |
| `trim.gains(kdac_hz, kprop_hz_per_a, n)` | `(icp, ki, ratio, alpha, beta)` as the calibration would write them from its counts, or None where it fails |
| `loop.step_response(params, codes, n, step_s, preset_error, cycles, ring_age=None, count_age=None)` | numpy array of e per reference cycle (s), cycle 0 being the first compared edge, with fb `step_s` late |
| `loop.step_codes(params, codes, n, step_s, preset_error, cycles)` | the errors of `step_response` without creep, and the DAC code after each cycle |
| `loop.settle_cycles(errors, tolerance_s)` | first cycle after which abs(e − e[−1]) stays within the tolerance |

`step_response` uses the codes it is given (`band`, `integ`, `icp`, `ratio`, `ki`) and never trims again. It scales the fitted ring so that the preset runs at N·50 MHz·(1 + `preset_error`). With `ring_age`, the time from the ring's start to the first compared reference edge, and `count_age`, the ring's running time at the middle of the count that gave `preset_error`, the ring creeps as in the equations above. You must give both or neither. A lock run whose ring stands in for the transistor ring, as in the two-run form, must give neither, because the stand-in does not creep.

`model/rtl.py` runs the same loop around the RTL's `ophid_filter` under cocotb. `tests/test_model.py` builds it with Icarus and checks that the RTL and the Python filter give the same phase error at every edge for 150 cycles in two cases.

## Bench figures

The jitter transfer is read from the cross-spectrum of reference and fb phase at 13 reference phase tones of 1 ps each, from 0.2 to 4.6 MHz, over 2^18 locked cycles with the in-lock noise of the jitter budget present. The in-lock noise comes from the jitter budget in the architecture (section Budgets) and is the same at every corner and N:

| Source | Model | Level | Derivation |
|---|---|---|---|
| Reference | white jitter on each reference edge | 0.225 ps rms | the crystal's −160 dBc/Hz floor at 50 MHz, σ = √(L·fref) / (2π·fref) |
| Ring | white FM, timing variance per second | 6.5e-16 s, or −91.9 dBc/Hz at 1 MHz from 1 GHz (−90.3 from 1.2 GHz, −96.3 from 600 MHz) | 6 ps rms from 10 kHz to 25 MHz behind the designed loop |

The crystal's skirt of −150 dBc/Hz at 10 kHz, falling at 20 dB a decade to the floor, raises the reference's rms from 10 kHz to 25 MHz by less than 0.001 ps and is left out. The ring's level follows from its 6 ps share of the jitter row. White FM of c seconds per second gives a one-sided timing spectrum of 2c/(2πf)², the loop passes it to fb through |1 − H(f)|², and with H of the sampled loop at the design point (α = 0.20, ζ = 1.2, one cycle of integral latency, 2.11 MHz and 0.97 dB) the integral from 10 kHz to 25 MHz is (6 ps)² for c = 6.47e-16 s. The bench rounds this to 6.5e-16 s. The in-lock error is then 6.1 to 6.6 ps rms (model bench, every corner, schematic fits).

With this noise alone a plain cross-spectrum does not converge in the bench's time, because near the loop's corner the ring's noise at fb is 37 to 38 dB above the reference's (a first version of the bench read 0.26 MHz and 11 dB that way). The tones stand above the ring's noise in their own bins, and at 1 ps they are far smaller than one T2D step, so the relay sees the same in-lock error as without them. Every N is run with its preset just inside each end of the guard window (codes 280 and 1770), by scaling the fitted ring. The settling rows take the worse of both signs of the preset error.

The wake is modelled in Python, not run through the RTL's sequencer: the ring starts (5 cycles), is counted for 16 cycles at the held codes, the word is corrected with the stored Kdac (2 cycles), the divider is released on a reference edge, and the loop closes with d at one DAC step. Its figure is now only logged, because `relock_us` comes from the RTL's own wake (see "RTL sequence around the model" below).

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| `bw_low_mhz` | 3.68 | 3.84 | 2.93 | ≥ 1.5 |
| `bw_high_mhz` | 4.24 | 4.42 | 3.19 | ≤ 3.0, missed |
| `peaking_db` | 0.65 | 0.64 | 0.70 | ≤ 2 |
| `bw_low_slope_mhz` | 1.26 | 1.25 | 1.20 | no row yet |
| `bw_high_slope_mhz` | 2.47 | 2.45 | 2.35 | no row yet |
| `peaking_slope_db` | 1.72 | 1.68 | 1.64 | no row yet |
| `relock_us` (RTL wake) | 1.08 | 1.12 | 1.10 | ≤ 2 |
| `cold_lock_us` (RTL sequence) | 11.26 | 11.12 | 11.28 | ≤ 30 |
| `settle_01_cycles` | 30 | 33 | 39 | |
| `settle_02_cycles` | 35 | 34 | 43 | |
| `settle_05_cycles` | 39 | 38 | 46 | |
| `wander_ps` | 1.85 | 1.54 | 2.43 | < 3 |
| `zeta_min` | 1.167 | 1.146 | 1.156 | ≥ 1.08 |
| `zeta_max` | 1.235 | 1.268 | 1.242 | ≤ 1.32 |

These come from `signoff sim signoff/ophid.toml model --corner C` with the build/venv tools on the path (schematic fits, the blocks of commit 16c0e09), with Kprop counted over 32 cycles and the codes written from whole counts. The in-lock error is 4.8 to 5.8 ps rms. The earlier runs of the same bench, with the one-pole proportional path, had read 1.61 to 2.22 MHz and 1.03 to 1.16 dB, an in-lock error of 6.1 to 6.6 ps rms and 41 to 58 cycles of settling. The bandwidth row is missed because the proportional gain in lock is twice the trim's (see the design failures below). The wake and the settling rows leave the ring's creep out. Against the same bench with the 16-cycle count and an unquantized trim at tt, the bandwidth moved from 3.74 to 4.19 MHz to 3.68 to 4.24 MHz, ζ from 1.149 to 1.235 to 1.167 to 1.235, and the settling and wander figures did not change.

All figures come from the model bench with schematic fits, in one run a corner, with the filter at a floor of 1/256 and 8 fraction bits. The targets of bandwidth, peaking and relock are the specification's rows, and those of wander and ζ come from the design review (R3 and R2). The bench took 801 s of wall time at tt with two decks at a time, and 965 s at ss_hot and 1129 s at ff_cold with one deck at a time and both corners side by side on two cores. The slope transfers add 20 runs of about 11 s each to the 10 of the bandwidth rows.

The fitted block values of the same runs are listed below.

| Value | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring fit, rms over 19 points | 0.35% | 0.85% | 0.79% |
| Ring fit at the check point (band 13, code 700) | −0.15% | −0.36% | +0.18% |
| Kdac at the N = 24 preset, counted and fitted (kHz) | 227.8, 220.0 | 134.9, 133.9 | 328.6, 319.7 |
| Kprop at the N = 24 preset, counted and fitted (MHz/µA) | 3.354, 3.233 | 1.796, 1.825 | 5.177, 5.077 |
| Gm·R | 1.461 | 1.316 | 1.603 |
| Pump LSB, up and dn (µA) | 3.390, 3.353 | 3.010, 2.944 | 3.916, 3.899 |
| PFD reset overlap (ps) | 120 | 144 | 96 |
| R on `vprop` (kΩ) and ripple pole (ns) | 9.64, 2.66 | 11.50, 3.53 | 8.08, 1.99 |
| T2D gain, offset up and dn (counts) | 1.029, +0.25, +0.38 | 1.029, +0.25, +0.38 | 1.029, +0.25, +0.38 |
| fb latency after the first clock edge, clk to fb delay | N, 93 ps | N, 122 ps | N, 75 ps |
| Ring creep per e-fold of running time (band of the N = 24 preset) | +0.088% (band 6) | +0.192% (band 2) | +0.037% (band 12) |
| Pump code of the kick runs | 21 | 38 | 14 |
| Tail charge of a −2, 0 and +2 ns pulse (fC) | −144, −11.6, +212 | −194, −20.4, +258 | −98, −7.4, +257 |
| Block runs on one core | 585 s | 556 s | 851 s |

### Pump slope at the ends of its range

The trim counts Kprop with the pump held on, so it sets α for a pump whose charge against skew rises with the held Icp. The pump's target allows a slope of 0.8 to 1.25 of the held Icp near zero skew, so the bench runs the jitter transfer of every N and guard-edge preset twice more with the same codes, once with the proportional path at each end of that range. `loop.inlock_slope` reads the slope from the kick records within ±20 ps of zero, as tail charge over Gm·R against the held pump at the kick runs' code, and `loop.with_slope` scales the Gm·R of the kick records alone so that the slope becomes the wanted share. The trim has already counted the ring by then, and the integral relay runs as in every other transfer. The bench prints `bw_low_slope_mhz` (smallest at 0.8), `bw_high_slope_mhz` (largest at 1.25) and `peaking_slope_db` (largest at either end). These have no rows yet.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| slope of the kick records near zero, against the held Icp | 2.02 | 2.07 | 1.70 |
| `bw_low_slope_mhz` | 1.26 (N = 12, code 1770) | 1.25 (N = 13, code 1770) | 1.20 (N = 12, code 1770) |
| `bw_high_slope_mhz` | 2.47 (N = 12, code 280) | 2.45 (N = 18, code 280) | 2.35 (N = 12 and 18, code 280) |
| `peaking_slope_db` | 1.72 (N = 12, code 280, slope 0.8) | 1.68 (N = 12, code 280, slope 0.8) | 1.64 (N = 12, code 280, slope 0.8) |

These come from the model bench, one run a corner (schematic fits, the PFD, pump and transconductor of commit 16c0e09). At a slope of 0.8 the bandwidth lies at 1.20 to 1.53 MHz, below 1.5 MHz in every case but N = 24 at tt (1.50 and 1.53 MHz). At 1.25 it lies at 1.86 to 2.47 MHz, and the peaking stays under 1.8 dB at both ends. At tt, with the slope at exactly the held Icp, the same codes give 1.47 to 2.10 MHz and at most 1.25 dB (a scratch run of the bench's transfer on the fits of the tt run), so the design point already sits near the bottom of the row at N = 18 (1.47 and 1.55 MHz), and the low end of the slope range takes it below. A pump that meets its slope target therefore does not yet meet the bandwidth row at every N in the model.

## Count-0 floor

This section gives the first sweep of the floor, made with the one-pole proportional path, which set the floor at 1/256. The section Count-0 step in lock replaces its result.

In lock the count is 0 and the integral path is a relay of step d. Its gain falls as d falls, and with the earlier floor of 1/32 of a DAC step it was several times the designed β at the in-lock error, which gave 3 to 3.6 dB of peaking. The floor was therefore swept with the Python filter and the fitted model, widening the word's fraction where the floor needs it (6 bits for 1/32 and 1/64, 7 for 1/128, 8 for 1/256). Each corner's fits came from one run of the same block decks as the model bench (schematic fits). Every N was run at the calibration's preset and at both guard-edge presets (codes 280 and 1770), except N = 23 and 24 at code 1770 at ss_hot, which have no pump code.

The jitter transfer of the sweep is read from 13 phase tones of 1 ps on the reference, from 0.2 to 4.6 MHz, added to the budget's noise over 2^18 locked cycles, as the ratio of the fb and reference spectra at the tone bins. The tones add 2.5 ps rms to the reference, and the in-lock error was 6.4 to 7.7 ps rms with them against 6.1 to 6.6 ps without, so the sweep reads the relay's gain a few percent low. One case (floor 1/32, tt, N = 12) read 2.21 and 2.89 dB of peaking with records of 2^19 and 2^18 cycles, so a peaking within about 0.4 dB of a limit is not decided by the sweep. The wander is the bench's noiseless lock (2000 cycles after a 0.2 ns step, rms over the second half) at every case. The step column is the worst number of cycles to within 100 ps of the final error after a 1 ns step with ±0.1, ±0.2 and ±0.5% preset error at each N's preset, and the relock column is the bench's Python wake with ±1% error and four release phases at every N.

| Floor | Corner | Bandwidth (MHz) | Peaking (dB) | Wander (ps) | Step to 100 ps (cycles) | Relock (µs) | Rows |
|---|---|---|---|---|---|---|---|
| 1/32 | tt | 2.19 to 2.78 | 3.54 | 4.39 | 34 | 1.16 | peaking, wander missed |
| 1/32 | ss_hot | 2.07 to 2.82 | 3.05 | 4.12 | 36 | 1.24 | peaking, wander missed |
| 1/32 | ff_cold | 2.28 to 2.98 | 3.64 | 4.42 | 39 | 1.20 | peaking, wander missed |
| 1/64 | tt | 1.97 to 2.30 | 2.43 | 3.16 | 34 | 1.16 | peaking, wander missed |
| 1/64 | ss_hot | 1.86 to 2.31 | 2.30 | 2.99 | 36 | 1.24 | peaking missed |
| 1/64 | ff_cold | 1.99 to 2.64 | 2.33 | 3.65 | 38 | 1.20 | peaking, wander missed |
| 1/128 | tt | 1.82 to 2.18 | 1.75 | 3.30 | 34 | 1.16 | wander missed |
| 1/128 | ss_hot | 1.78 to 2.13 | 1.64 | 3.06 | 36 | 1.24 | wander missed |
| 1/128 | ff_cold | 1.83 to 2.22 | 1.61 | 2.63 | 39 | 1.28 | met |
| 1/256 | tt | 1.73 to 2.15 | 1.37 | 2.39 | 34 | 1.16 | met |
| 1/256 | ss_hot | 1.71 to 2.08 | 1.23 | 1.99 | 36 | 1.24 | met |
| 1/256 | ff_cold | 1.70 to 2.17 | 1.24 | 2.62 | 39 | 1.28 | met |

The limits are 1.5 to 3.0 MHz, 2 dB, 3 ps, and 100 ps within 2 µs. The floor of 1/256 is the largest that meets every row at every corner, and the word now has 8 fraction bits. Its margins are 0.63 dB of peaking (tt), 0.20 MHz of bandwidth (ff_cold), 0.38 ps of wander (ff_cold) and 0.72 µs of relock (ff_cold). The peaking and the wander peak at the bottom of the guard window (code 280) and at N = 12 and 13, where Kdac is largest against the ring's frequency.

The wander follows the floor only loosely, because most of it comes from the DAC's first-order ΣΔ rather than from the relay. At N = 12 with the preset at code 280 (tt), an ideal DAC driven by the whole word gives 1.23, 0.73, 0.48 and 0.19 ps for the four floors, while the 11-bit DAC gives 4.39, 3.16, 3.30 and 2.39 ps. One DAC code there moves fb by about 8.6 ps a cycle, so the wander row's margin depends on where the word's fraction settles, and a finer floor cannot add to it. A smaller ring gain per DAC code at the bottom of the guard window would.

## Count-0 step in lock

In lock the count is 0 and the integral path is a relay of step d. For an in-lock error of σ rms its average gain is about d·(Kdac/f)·Tref·√(2/π)/σ per cycle, against the designed β = 1/144 of the count path. With the floor at 1/256 of a DAC step that gain was about a third of β, and the loop acted as a proportional one from the integral corner up to its bandwidth. The integral corner read 40 to 78 kHz on the nominal plant and the three corners' fits, against the designed ωn/2ζ, about 0.35 MHz at ζ = 1.2 (architecture, section Loop). A ring 0.05% off from lock took 465 to 890 cycles to settle within 20 ps. A ramp of 8% over 200 µs at N = 12 needs 7 to 9 word LSBs a cycle, more than a relay of 1 LSB can move, so the error rose to near one T2D step, where counts of 1 alternate with counts of 0 and `locked` stays high.

The filter now has two rules for d:

- it halves at each reversal of the count-0 sign, down to a floor of 2 LSB (1/128 of a DAC step);
- it doubles, up to one DAC step, after 16 count-0 results of one sign in a row.

The run restarts at each reversal and after each doubling, a count of 1 leaves it alone, and every reset of d (closing, wake, `ovr`, a count of 2 or more) clears it. An error held on one side by a drift or a preset offset brings d up within a few tens of cycles. In lock the sign reverses every few cycles, so d stays near its floor and the relay's gain is set by the floor.

The integral corner is the frequency where the log-log slope of |1 − H|, read on the ring tones of the jitter estimate, first falls below 1.5 from the lowest tone up, that is where |1 − H| turns from rising as f² to rising as f. For a continuous type-II loop at ζ = 1.2 it reads about 10% above ωn/2ζ on those tones. The model bench prints it as `integral_corner_khz`, the lowest over N at the calibration's presets.

### Sweep

The candidates were run with `python3 benches/integral_sweep.py --params P --floors 1,2,4,8 --runs 0,4,8,16,32`, on the nominal plant (no `--params`) and on the fits of a model bench run (P is the `sequence/params.pkl` that the bench leaves in its folder). A floor is given in word LSBs and a run of 0 means no doubling. Each candidate runs:

- the bandwidth and peaking from the bench's 13 reference tones with the in-lock noise, at N = 12 and 24 with the presets at codes 280 and 1770;
- the integral corner from the jitter estimate's ring tones with the same noise, at N = 12 and 24 at the calibration's presets, the lower of the two;
- the wander of the bench's noiseless lock, the larger of N = 12 and 24;
- the ramp of ±8% over 200 µs at N = 12, started in lock with d at its floor, with its largest error and its longest run above 100 ps while the logic's lock rule holds `locked` high;
- a ring 0.05% off either way at N = 24, started in lock with d at its floor, with the cycles until the error stays within 20 ps of its final value.

The Python wake of ±1% (every release phase, N = 12 and 24) took 1.10 to 1.20 µs for every candidate. On the nominal plant:

| Floor | Run | Bandwidth (MHz) | Peaking (dB) | Integral corner (kHz) | Wander (ps) | Ramp, largest error (ps) | Ramp, above 100 ps with `locked` (µs) | 0.05% offset (cycles) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|
| 1/256 | none | 1.91 to 2.25 | 1.03 | 54 | 1.31 | 230 | 197 | 465 | ramp |
| 1/256 | 8 | 1.91 to 2.20 | 1.55 | 143 | 12.06 | 28 | 0 | 52 | wander |
| 1/256 | 16 | 1.88 to 2.30 | 1.14 | 80 | 1.30 | 51 | 0 | 83 | none |
| 1/256 | 32 | 1.92 to 2.24 | 1.04 | 57 | 1.31 | 88 | 0 | 130 | none |
| 1/128 | none | 1.93 to 2.30 | 1.59 | 133 | 1.31 | 230 | 197 | 244 | ramp |
| 1/128 | 8 | 1.93 to 2.27 | 2.10 | 237 | 12.06 | 20 | 0 | 55 | peaking, wander |
| 1/128 | 16 | 1.92 to 2.31 | 1.58 | 162 | 1.31 | 37 | 0 | 68 | none |
| 1/128 | 32 | 1.93 to 2.36 | 1.64 | 134 | 1.31 | 68 | 0 | 101 | none |
| 1/64 | none | 1.98 to 2.45 | 2.19 | 236 | 1.61 | 229 | 195 | 130 | peaking, ramp |
| 1/64 | 8 | 2.04 to 2.43 | 2.71 | 11 | 12.06 | 19 | 0 | 38 | peaking, wander |
| 1/64 | 16 | 1.97 to 2.47 | 2.37 | 309 | 2.20 | 26 | 0 | 53 | peaking |
| 1/64 | 32 | 1.98 to 2.48 | 2.18 | 235 | 1.61 | 38 | 0 | 76 | peaking |
| 1/32 | none | 2.09 to 2.74 | 3.01 | 520 | 2.20 | 225 | 180 | 66 | peaking, ramp |
| 1/32 | 8 | 2.16 to 2.71 | 4.18 | 11 | 12.06 | 15 | 0 | 30 | peaking, wander |
| 1/32 | 16 | 2.07 to 2.76 | 3.18 | 577 | 2.20 | 17 | 0 | 40 | peaking |
| 1/32 | 32 | 2.09 to 2.75 | 3.01 | 527 | 2.20 | 21 | 0 | 52 | peaking |

A run of 4 gave 3.5 MHz, 22.9 dB and 26 ps of wander at every floor, a run-away limit cycle (see the design failures below). The corner of 11 kHz in the rows with a run of 8 is no corner at all: the limit cycle fills |1 − H| at the low tones.

On the fits of the model bench at ff_cold (extracted ring, commit d9e8088, the run that gave the figures before this change):

| Floor | Run | Bandwidth (MHz) | Peaking (dB) | Integral corner (kHz) | Wander (ps) | Ramp, largest error (ps) | Ramp, above 100 ps with `locked` (µs) | 0.05% offset (cycles) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|
| 1/256 | none | 2.03 to 2.27 | 1.10 | 78 | 1.75 | 157 | 197 | 475 | ramp |
| 1/256 | 16 | 2.02 to 2.25 | 1.13 | 106 | 1.75 | 42 | 0 | 82 | none |
| 1/256 | 32 | 2.01 to 2.26 | 1.11 | 79 | 1.75 | 75 | 0 | 130 | none |
| 1/128 | none | 2.05 to 2.34 | 1.66 | 163 | 1.79 | 158 | 197 | 242 | ramp |
| 1/128 | 16 | 2.03 to 2.36 | 1.62 | 188 | 1.79 | 30 | 0 | 68 | none |
| 1/128 | 32 | 2.05 to 2.35 | 1.55 | 162 | 1.79 | 51 | 0 | 101 | none |
| 1/64 | none | 2.10 to 2.51 | 2.23 | 351 | 1.86 | 155 | 194 | 122 | peaking, ramp |
| 1/64 | 16 | 2.11 to 2.52 | 2.35 | 420 | 1.86 | 21 | 0 | 51 | peaking |
| 1/64 | 32 | 2.11 to 2.52 | 2.32 | 346 | 1.86 | 26 | 0 | 74 | peaking |

On the fits of the model bench runs at tt and ss_hot on commit aaff533 (extracted ring; the fits do not depend on the filter):

| Corner | Floor | Run | Bandwidth (MHz) | Peaking (dB) | Integral corner (kHz) | Wander (ps) | Ramp, largest error (ps) | Ramp, above 100 ps with `locked` (µs) | 0.05% offset (cycles) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1/256 | none | 2.14 to 2.48 | 1.02 | 51 | 1.37 | 230 | 197 | 604 | ramp |
| tt | 1/256 | 16 | 2.14 to 2.51 | 1.05 | 60 | 1.37 | 41 | 0 | 87 | none |
| tt | 1/128 | none | 2.17 to 2.57 | 1.41 | 123 | 1.37 | 231 | 197 | 319 | ramp |
| tt | 1/128 | 16 | 2.17 to 2.59 | 1.44 | 143 | 1.37 | 31 | 0 | 73 | none |
| tt | 1/64 | none | 2.21 to 2.86 | 1.87 | 233 | 2.19 | 230 | 196 | 157 | ramp |
| ss_hot | 1/256 | none | 2.20 to 2.52 | 0.87 | 40 | 1.15 | 193 | 198 | 890 | ramp |
| ss_hot | 1/256 | 16 | 2.20 to 2.50 | 0.89 | 49 | 1.15 | 59 | 0 | 96 | none |
| ss_hot | 1/128 | none | 2.22 to 2.60 | 1.26 | 90 | 1.15 | 193 | 197 | 442 | ramp |
| ss_hot | 1/128 | 16 | 2.20 to 2.61 | 1.35 | 105 | 1.15 | 42 | 0 | 79 | none |

A floor scaled by 2^ki (1/128 at ki = 0, 1/64 at ki = 1) was also run at ss_hot with a run of 16. It left the integral corner at 105 kHz, because N = 12 and 24 run at ki = 0 at their presets there, and raised the peaking to 1.49 dB in the guard-edge cases with ki above 0, so it is not kept. The ramp traces of the ff_cold fits (N = 12, from lock) show the relay of 1/256 holding the error at −120 to −135 ps on the +8% ramp and at 135 to 155 ps on the −8% ramp from about 4 µs to the end, and the new rule within ±30 ps, with d moving between 2 and 32 LSB.

A floor of 1/128 with a run of 16 is kept. It is the coarsest floor that meets the peaking row with room for the sweep's spread of about 0.4 dB, and the run of 16 is the shortest that leaves the noiseless limit cycle alone. Against the floor of 1/256 it raises the sweep's integral corner 2.4 to 3.0 times, follows the ramp within 30 to 42 ps, and settles the 0.05% offset in 68 to 79 cycles instead of 465 to 890. A run of 32 gives a lower corner and twice the ramp error for no gain in peaking. The floor of 1/64 with a doubling after 8 results misses both the peaking and the wander row.

The integral corner is still about half of the designed 0.35 MHz at the weakest N. The relay's step is a fixed share of a DAC step, while the trim scales the count path by m and ki, so the relay's gain against β follows N·(Kdac/f) and the in-lock error. At ff_cold Kdac at N = 12 runs 258 kHz at code 280 and 112 kHz at code 1770, and the in-lock error 6.3 to 6.8 ps. A floor that puts the weakest case at the designed corner puts the strongest one over 2 dB of peaking, as the 1/64 rows show. A d scaled by N·2^ki/m would remove most of that spread and is not made.

### Bench figures with the new rule

The model bench (`signoff sim signoff/ophid.toml model --corner C`, `OPHID_WORKERS=1`, extracted ring, model) on commit aaff533 gives the figures below. The figures before the change are those of the README and the jitter notes (CI try on commit 5e1073d), and the ff_cold column was run again on commit d9e8088 with the same figures.

| Figure | tt before | tt now | ss_hot before | ss_hot now | ff_cold before | ff_cold now | Limit |
|---|---|---|---|---|---|---|---|
| `bw_low_mhz`, `bw_high_mhz` | 2.11, 2.54 | 2.14, 2.60 | 2.19, 2.64 | 2.20, 2.75 | 1.91, 2.41 | 1.96, 2.51 | 1.5 to 3.0 |
| `peaking_db` | 1.02 | 1.44 | 0.87 | 1.35 | 1.10 | 1.62 | ≤ 2 |
| `peaking_slope_db` (pump slope 0.8 or 1.25) | not run | 2.30 | not run | 2.20 | 1.48 | 2.39 | printed, no row |
| `relock_us` (RTL wake) | 1.20 | 1.20 | 1.28 | 1.28 | 1.22 | 1.22 | ≤ 2 |
| `cold_lock_us` | 13.80 | 13.80 | 13.62 | 13.62 | 13.74 | 13.74 | ≤ 30 |
| `wander_ps` | 1.37 | 1.37 | 1.15 | 1.15 | 1.75 | 1.79 | < 3 |
| `rj_loop_ps` | 1.37 | 1.37 | 1.15 | 1.15 | 1.75 | 1.79 | 3 (budget line) |
| `rj_ps` | 26.33 | 24.68 | 21.15 | 20.11 | 35.72 | 33.54 | ≤ 15 |
| `integral_corner_khz` | 51 | 102 | 40 | 81 | 78 | 171 | near 350 |

The bench did not print `integral_corner_khz` before the change, so the column before gives the sweep's figure for the floor of 1/256 (N = 12 and 24 only). The lowest corner lies at N = 23 at every corner, where m/(2^ki·N) at the calibration's preset is smallest (m = 9, 12 and 12 at tt, ss_hot and ff_cold), as the relay's gain against β predicts. The settling rows read 42, 42, 46 cycles at tt, 39, 43, 47 at ss_hot and 48, 52, 57 at ff_cold. The peaking at the ends of the pump's slope range rose above 2 dB at every corner, at a slope of 0.8 and N = 12 or 13 at code 280. Those figures have no row, and at that end of the slope the bandwidth row is already missed (`bw_low_slope_mhz` 1.35 to 1.40 MHz), but a pump at the low end of its slope target now also misses the peaking limit in the model. The runs took 1170 s (tt), 1025 s (ss_hot) and 988 s (ff_cold) of wall time, two at a time on two cores. The drawn ring's CI try printed no `peaking_slope_db` at tt and ss_hot, so those two are not given before the change.

## Run time

The model bench logs the CPU of every deck (`kicks.sp: 200.5 s of CPU`) and its own total at the end. The table gives both for the bench before and after the changes listed below. Each pair of runs ran side by side on the same machine, one deck at a time each, while other work kept the load at 9 to 14 on 8 cores. The CPU of a deck that did not change (`pump.sp`, `t2d.sp`, `fbdiv.sp`) still moved by up to 25% between runs under that load. The simulated points of each deck (the sum of ngspice's data rows) do not depend on the load and are given for tt.

| Deck | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after | Points at tt, before and after |
|---|---|---|---|---|---|---|---|
| `ring1.sp` | 25.1 | 11.8 | 24.8 | 14.8 | 30.7 | 17.7 | 4043, 1597 |
| `ring2a.sp` to `ring2c.sp` | 135.3 | 106.2 | 140.0 | 103.1 | 159.2 | 121.4 | 20951, 14808 |
| `ring3.sp` | 46.2 | 11.6 | 48.5 | 12.9 | 57.8 | 14.6 | 6251, 1945 |
| `pump.sp` | 10.5 | 12.7 | 14.4 | 11.3 | 15.9 | 15.2 | 2631, 2631 |
| `t2d.sp` | 66.2 | 67.4 | 77.7 | 75.8 | 59.0 | 51.6 | 15244, 15244 |
| `fbdiv.sp` | 15.7 | 16.3 | 16.3 | 19.7 | 16.7 | 14.2 | 10611, 10611 |
| `creep.sp` | 54.1 | not run | 63.0 | not run | 61.3 | not run | 7912, 0 |
| `kicks.sp` | 243.3 | 200.5 | 183.5 | 196.6 | 217.5 | 152.9 | 39822, 39822 |
| Python and RTL | 365 | 182 | 368 | 162 | 365 | 153 | |
| Bench | 961 | 608 | 936 | 596 | 983 | 541 | |

These come from `signoff sim signoff/ophid.toml model --corner C` with `OPHID_WORKERS=1` (schematic fits), before on commit c262d48 and after with the changes below. The ss_hot run after the changes did not yet save only the measured vectors, and a later run with every change, not side by side, took 537 s (`kicks.sp` 155.4 s) with the same figures. Every figure and every other log line of the bench stayed exactly as before at every corner, and the runs before the changes gave exactly the figures of the CI run on commit 98766c8, so the run-to-run spread of the figures is zero. The changes are these:

- Each ring run ends at its eleventh rise (`.option autostop` with a `.meas` on that rise), so its stop time only bounds it.
- The ring, kick and converter decks save only the vectors they measure. This cut a two-pulse kick deck by 5% to 15% in repeated scratch runs at ss_hot, with the same records bit for bit.
- The model bench leaves out the creep deck and the direct Kdac and check-point counts, which no figure of this bench uses.
- The loop model's crossing search takes the tail charge and current of all live pulses in one pass, the ring noise and reference jitter come from normal draws taken 4096 at a time (the same sequence as single draws), and the tones of the transfer runs are Python floats. The tones had been numpy scalars, which slowed every later step of the loop. On the fits of the CI run at tt the Python part fell from 360 to 172 s with the same output.

Each deck's CPU limit (`blocks.CPU_LIMITS`) is about three times the most CPU that the deck took in these runs, and for the creep and the checked direct counts, which only the lock run still runs, in the runs before the changes. The kick runs are now the largest single cost. Their window and step cannot be cut without moving the kick records (see Fits), and at ss_hot a record still moves after 45 ns.

## What the model leaves out

The ring and the DAC are static maps apart from the creep, so the DAC's settling and the supply are not modelled. The ring's load is the tuning deck's 30 fF, not the dividers and converter, so its absolute frequency can differ from the whole PLL's, and the lock run passes its own measured preset error for that reason. The logic's delay between a reference edge and `sync` is not included. The random jitter estimate (`rj_ps`) and what it leaves out are described in `jitter.md`.

The pump and the transconductor come in only through the kick records. These are measured at one band, DAC code and pump code (the N = 24 preset), scaled linearly to other pump codes, and added when pulses overlap. A train of pulses of 2.0, 1.3, 0.8, 0.5 and 0.25 ns, 20 ns apart, gave within 1 fC of the sum of single pulses at tt and ss_hot, and 5% less at ff_cold, where the transconductor's output rings at about 150 MHz for more than 100 ns after a pulse (scratch runs of the tail chain with a running ring, schematic). A stopped ring gave the same tail current as a running one within 0.1 fC for a 2 ns pulse at tt (same scratch runs).

The creep is measured only at the band of the N = 24 preset, and it grows with the number of unused band capacitors (see the design failure below). The wake, the settling rows and the plant do not use it, although the ring restarts at every wake.

The converter is fitted at one clock and one m from integer counts, so its gain and offsets resolve only to about a tenth of a count (tt and ff_cold gave the same fit), its arbiter is ideal, and ovr follows a charge-and-discharge timing estimate. The fit uses only the counts 1 to 6, so a count of 0 does not bound its offset, and the block run's +0.2 ns case reads 0 where the fit gives 1. In the long lock runs the converter read 0 up to 250 to 310 ps of error on the dn side, against 1 from about 150 ps in the fit, and at ss_hot it never read 1 on the dn side (loop bench, long runs, schematic). The model keeps the fitted counts.

## Design failures

### Autostopped ring deck reported an error

With `.option autostop` and a `.meas` card, ngspice in batch mode runs the deck's measures once more after the control block, when no transient is left, and prints "Error: measure limited to tran, dc, sp, or ac analysis" (scratch run of `ring1.sp` at tt, schematic). The runner would have read that line as a failed deck. The control block of the ring deck now ends with `quit`, and the results are the same.

### Lock runs 13 to 26% off the model

The long transistor lock runs (loop bench, schematic, transistors alone, 59 to 67 closed cycles) differed from the model by 12.7% of the step at tt, 21.8% at ss_hot and 25.8% at ff_cold, against the 20% row. Each run was taken apart cycle by cycle from its saved vectors: the DAC word, the converter's count and sign, the widths of `up` and `dn`, the integrals of `vprop` − `vcm` and of the tail current, and the ring's frequency from fb and from the output clock. The Python filter, fed the run's own counts, gave every DAC code of the run. The ring's gain per µA from the trim's DAC steps and from its held pump agreed within 3.1%, and the ring's frequency followed the measured tail current with that gain, apart from the rise with time described below. The word's moves and the frequency per code were therefore right, and two effects that the model left out made the difference.

At a fixed tail current the ring speeds up for microseconds after it starts. At ss_hot the whole PLL ran 2.6 MHz faster than at its preset count 70 ns later, 4.9 MHz faster 230 ns later and 7.6 MHz (0.64%) faster 1.2 µs later, at equal tail current. The tail chain alone did the same with its tail current held at 193.6 µA, from 1198.7 MHz 16 ns after the start to 1207.7 MHz 1.55 µs after it (scratch run, ss_hot, band 3, schematic). The rise follows the logarithm of the running time. It comes from the unused capacitors of the band bank, whose bottom plates float behind their off switches. In band 31, where every unit is connected, the frequency did not move, and in band 0, where every unit floats, it rose 0.73% in 550 ns (same scratch chain). The lock run counts its preset 5 to 38 ns after the ring starts and closes the loop about 60 ns after it, so at ss_hot the transistor ring kept speeding up while the model's held still. The transistor loop fell by about 290 ps a cycle and overshot to −402 ps, against the model's −162 ps.

The tail current of the proportional path differed from a one-pole pump charge in size and in timing. In the first cycle at ff_cold the tail carried 328 fC above the DAC's current against 169 fC for Gm·R times the pump charge, and the transistor loop removed 37% of the step against the model's 20%. At ss_hot the first cycle carried 191 fC against 243 fC, and the rest came in the next cycle. The kick runs show the causes. The transconductor's output starts 1.5 to 3 ns after the pulse and falls at about 1 µA/ns at ss_hot and 3 µA/ns at ff_cold, so a 2 ns up pulse gives 1.4 (ss_hot) to 2.8 (ff_cold) times its pump charge as tail charge and a 2 ns dn pulse 0.87 (ss_hot) to 1.04 (tt) times (kick runs of the model bench, schematic). Within ±20 ps of zero the pump's charge grows about twice as fast as Icp, because the shorter PFD output turns its pump switch on only partly (see the pump notes, open items).

The model now takes the creep from the creep run and every pulse's tail current from the kick runs, as the equations above describe, and `step_response` takes the ring's age. The prediction was rebuilt for each long run with its own step, preset error, codes and counted gains, from the run's own block fits with creep and kick runs on the same netlist (schematic).

| Corner | Model of the run | Kick records, no creep | Kick records and creep |
|---|---|---|---|
| tt | 12.7% at cycle 7 | 9.9% at cycle 7 | 4.2% at cycle 7 |
| ss_hot | 21.8% at cycle 7 | 23.1% at cycle 18 | 4.1% at cycle 46 |
| ff_cold | 25.8% at cycle 4 | 8.0% at cycle 5 | 6.6% at cycle 4 |

Without the ring's age the model still misses ss_hot, so the lock run must pass `ring_age` and `count_age`.

### Proportional gain in lock twice the trim's

The kick records give the proportional path twice the held pump's gain for errors within ±20 ps. Against Gm·R·Icp they give 207 against 103 fC of tail charge per ns at tt, 295 against 149 at ss_hot and 178 against 88 at ff_cold (model bench, schematic fits). In lock α is therefore about 0.4 and not 0.2, and the model bench reads 2.9 to 4.2 MHz of jitter-transfer bandwidth with at most 0.71 dB of peaking, over the 3 MHz row at every corner. The trim counts Kprop with the pump held on, where the short pulses' partial switching is absent, so it cannot see this. The fix belongs to the pump's switch drive (the open item of the pump notes) or to a trim that counts with pulses, and it is not made here.

### Peaking far above 2 dB in lock

Every N and both guard presets showed 3.3 to 6.1 dB of peaking at tt and up to 6.35 dB at ff_cold (model bench, schematic fits, with the earlier 2 ps reference and −100 dBc/Hz ring), with the trim at ζ = 1.16 to 1.25. In lock the count is 0 and the integral path was a relay of d = 1/32 of a DAC step. With a few picoseconds of in-lock error its gain was several times the designed β, so the effective ζ was far below 1.2, most of all at the bottom of the guard window, where Kdac is largest. The floor of d is now 1/256 of a step, which gives at most 1.37 dB in the sweep of the section Count-0 floor.

### No pump code at the top of the guard window at ss_hot

With the preset at code 1770 at ss_hot, N = 23 and 24 need a pump code of about 70 (Kprop 1.32 and 1.38 MHz/µA, model bench, ss_hot, schematic fits), above the 6-bit pump's 63, so neither the trim nor the RTL's calibration can set α there. The nominal preset at N = 24 already takes code 52. Gm·R is lowest at ss_hot (1.32) and the ring tunes weakly at high tail current, which together halve Kprop against the bottom of the window. The fix lies in the pump or transconductor range and is not made here. On the drawn ring, N = 24 at code 1770 takes pump code 56 at ss_hot (section Ring fit on the drawn ring).

### Limit cycle over 3 ps at ff_cold

The noiseless lock at N = 12 wandered by 3.58 ps rms at ff_cold (model bench, ff_cold, schematic fits), over the 3 ps of R3, and by 4.1 to 4.4 ps with the preset at code 280 in the sweep. With the floor at 1/256 the sweep's worst case is 2.62 ps at ff_cold. What is left comes from the DAC's ΣΔ, as the section Count-0 floor shows.

### Cross-spectrum unconverged with the budget's noise

With the reference at the crystal's floor and the ring at its 6 ps share, the bench's cross-spectrum over 2^19 cycles read 0.26 to 2.30 MHz and 7.5 to 11.3 dB at tt (model bench, tt, schematic fits), against 1.73 to 2.15 MHz and at most 1.37 dB from the tone probe on fits of the same block decks. The ring's noise at fb is 37 to 38 dB above the reference's near the corner, so the estimate would need about a hundred times more cycles. The fix is to read the transfer from reference tones, as the floor sweep does, and it is not made in the bench yet.

### Ring fit on the drawn ring

On the extracted ring the same fit leaves 1.68% rms at tt and 2.65% at ss_hot (loop bench on the final layout, before the CI run), against 0.45 to 0.91% on the schematic. Its Kdac at the N = 24 preset is 12% (tt), 22% (ss_hot) and 5% (ff_cold) under the direct count. The bank's bits are no longer binary in effect, because each off unit keeps about 0.9 fF of the generator's plate-to-plate parasitic on the node and each bottom plate its own wiring, so turning on the LSB moves the ring 1.5 to 3.0% and a carry into a higher bit 3 to 12% (range testbench at tt, extracted). A fit that is smooth in the band cannot follow that sawtooth. The loop bench sets Kdac and Kprop of its model to the trim's counts in the whole PLL, so its model comparison does not depend on the fit, and the model bench's trim counts on its own plant, so its bandwidth follows the counted gains too. The band search and the presets of the model's cold lock do carry the fit's error. A fit with one term per bank bit would need points that exercise each bit and is not made.

The worse error lay in the fast bands. At ss_hot the fit put band 0 at 1426, 1449 and 1447 MHz at codes 1024, 1700 and 1791, so its slope turned negative at the top of the guard window, while the ring itself runs 1332 and 1416 MHz at codes 1024 and 1791. That is why the model's trim found no pump code for N = 18, 23 and 24 at code 1770 at ss_hot (model bench in the CI run on commit d2cf24a, extracted ring).

Fix, in two steps:

- **√band in place of band².** Terms 1, √b and b, each times 1, x and x². On the 19 points of that CI run this leaves 0.56% rms at tt and 0.68% at ss_hot, against 1.68% and 2.65%. Alone, it still left N = 24 at code 1770 with no pump code at ss_hot (the trim wanted 65 of 63), because the fit's ring gain there was 13% under the ring's own.
- **Bands 2 and 4 in the grid** (codes 256, 1024 and 1791 in band 2; 256 and 1791 in band 4; 24 points in all). The ring's gain was taken directly, at band 2 and code 1770 at ss_hot, with the pump's up and then its dn held on: 1.078 MHz/µA of tail current. The same two tail currents set by DAC codes 1560 and 1984 gave the same two frequencies within 0.01%, so the ring follows its tail current alone, whichever path sets it. The 19-point √band fit gave 0.934 there (−13%). The five held-pump points on record (tt band 6, ff_cold band 12, and three at ss_hot in band 2) put the 19-point fit's gain within −13.3% to +14.5% of the ring's. With bands 2 and 4 in the grid it falls within −4.9% to +4.9%. The period fit is 0.6 to 0.85% rms. The fits were compared on the block decks of the model bench in the CI run on commit d2cf24a and of a model bench run at ss_hot on this change, with 14 extra ring points a corner in bands 1, 2, 4, 6 and 12, run from those decks.

With both, the model bench at ss_hot trims every N at both guard presets: N = 24 at code 1770 takes pump code 56. The bandwidth runs 2.19 to 2.64 MHz with 0.87 dB of peaking (model bench at ss_hot alone, `signoff sim`, extracted ring, 517 s of wall time and 697 s of CPU).

What is left is in the bank, not the fit's form:

- Band 6 runs 2.7 to 4.0% faster than the fit at every corner. A fit with one weight per bank bit took that only to 0.9 to 3.4%, so bits 1 and 2 together are not the sum of their parts.
- Band 1 runs 2.0 to 2.3% slower than the fit at ss_hot.

The loop and model benches scale the fitted ring to the frequency of the band and preset that they run. So a period offset in one band does not reach their gains. Only the fit's shape against the current does.

### Product-form ring fit missed by 5%

A fit of the form period = (c0 + band·cu)·g(I) left a 4.9% rms error and put Kdac and Kprop about 10% off the direct counts at tt, because the low bands tune far less with current than the high ones (0.58 to 0.52 ns over the guard window in band 0, 2.72 to 1.75 ns in band 31). The fit now lets the current law vary with the band, which gives 0.35% rms over 19 points, −0.12% at a check point off the grid, and Kdac and Kprop within 4% of the direct counts at every corner.

### An fb edge right after the reference edge read as the divider delay

When the N-th ring edge came before a reference edge but the retimed fb edge came after it, the model read the error as exactly the divider's delay (93 ps) for one cycle. The crossing time is now kept when the ring edge comes first.

### Bench printed nothing when its RTL case could not start

A model bench run at tt whose cocotb case stopped at once (the case asked for an environment variable that the bench did not yet pass) exited with an error after the RTL stage and printed no figure at all, so every row of the bench, bandwidth included, read no value (model bench, tt, schematic fits). A cal_fail at one N would have left `cold_lock_us` and `relock_us` out in the same way. The bench now sets both figures to the whole runs before the RTL stage, prints every figure whatever the RTL stage gives, and only then exits with an error if the RTL run itself failed.

### Halving before the step

The first Python filter halved d before moving the word on a sign reversal, one result early. The RTL moves the word by the d held before the result, and the Python filter now does the same. The RTL comparison in `tests/test_model.py` gives the same phase error at every edge since.

### Integral path nearly absent in lock

With d's floor at 1/256 of a DAC step the relay's gain in lock was about a third of the designed β, so the integral corner lay at 40 to 78 kHz (sweep above), a ring 0.05% off took 465 to 890 cycles to settle within 20 ps, and a ramp of 8% over 200 µs at N = 12 held the error at 150 to 230 ps with `locked` high for most of the ramp. A floor alone cannot fix the ramp, because it would need 7 to 9 LSB a cycle, and any floor above 1/128 misses the peaking row. The fix is the floor of 1/128 with a doubling of d after 16 count-0 results of one sign (section Count-0 step in lock).

### Doubling after 4 or 8 results ran away in lock

A doubling after 8 count-0 results of one sign raised the noiseless wander to 12.1 ps at every floor, and after 4 results to 26.4 ps with 22.9 dB of peaking (sweep above, nominal plant). The noiseless limit cycle of the relay has half-periods of 8 results or more, so d doubled inside each half-period faster than the reversals halved it, and the limit cycle grew until it reached counts of 1. The doubling now needs 16 results, which the limit cycle never reaches (wander 1.31 ps, as without the doubling).

## RTL sequence around the model

`model/plant.py` is the chip as the logic sees it. `Plant.step(outputs)` takes the logic's outputs as they stand after a rising edge of `ref` and returns the T2D's `cnt`, `sign` and `ovr` as the logic samples them on the next edge. The ring, pump, proportional kicks and phase-mode converter are those of `loop.Loop`, with the fitted `Params`, so the plant adds only what the closed-loop model leaves to its caller:

| Block | Behaviour in the plant |
|---|---|
| Ring | fitted map of band and tail current, with the DAC current of `dac` and the gm's standing current, the tail current of the proportional kicks, and ±Gm·R·Icp on the tail while `hold_up` or `hold_dn` is high (Icp at the code on `icp`). It does not creep, because the plant gives it no running time |
| Ring enable | stopped while `ring_en` or `bias_en` is low, restarted at a seeded random phase |
| Feedback divider | held while `sync` is high, released on the edge where it falls, first fb edge N + latency ring cycles after the next ring edge, plus the clock-to-fb delay |
| PFD and pump | the ref edge on which `pfd_clr` falls is not compared. Each later ref edge is paired with the first fb edge since the last comparison, and further fb edges in that interval are dropped. An fb edge that has not come by the next ref edge keeps `up` on for the whole cycle and drops that ref edge |
| T2D, phase mode | the fitted count with `ovr`, and `ovr` with `sign` = 1 for a cycle with `up` on throughout |
| T2D, cal mode | ring cycles from the edge where `t2d_clr` falls with `cal` high to the edge where `cal` falls, modulo 1024, returned for the following edge |

`gm_fast` is not modelled, because the ring is off during the bias wait. The plant also holds the disturbances of the logic bench:

| Attribute | Effect |
|---|---|
| `speed`, `temperature` | factors on the ring frequency (the plant's `Params.scale`) |
| `kprop_scale` | factor on Gm·R, 0 for a pump that does not move the ring |
| `fb_stopped` | no fb edge reaches the PFD, so every cycle reads `ovr` |
| `slip(seconds)` | holds the ring back by that time, as a cycle slip would |
| `t2d_stuck` | the phase-mode result stuck at count 7 with `sign` and `ovr` high |

A logic output that is missing, not an integer or outside its port's range raises `ValueError`, and so does a divider released with N under 12. `tests/test_plant.py` checks the cal-mode count against 16·Tref·f of the fitted ring, the held counts over 32 cycles against the held pump's shift, the phase-mode count and sign against placed errors of ±0.2 to ±1 ns at 1.2 GHz, a stopped fb and the rejection of garbled outputs.

### Nominal parameters

The logic bench runs with no corner, so `plant.nominal_params()` builds a `Params` from stated values instead of block runs. They are round figures of the tt fits, not a fit. The ring's periods are those of the drawn ring at tt (range testbench at tt on the extraction with the earlier 4 µm plate holders, and the ring testbench's band 0 on the final one), and the other values are those of the schematic fits. The ring period is linear in the band between the tt periods of bands 0 and 31 at both guard-window ends and follows a power law of the tail current, which the usual ring fit turns into coefficients (0.08% rms).

| Value | Nominal |
|---|---|
| Period at codes 256 and 1791, band 0 | 0.67, 0.53 ns |
| Period at codes 256 and 1791, band 31 | 2.82, 1.93 ns |
| Tail current | 62 µA + 96 nA per code |
| Gm·R | 1.47 |
| Pump LSB, up and dn | 2.46, 2.47 µA |
| PFD reset overlap | 120 ps |
| R on `vprop`, ripple pole | 9.6 kΩ, 2.6 ns |
| T2D gain, offset up and dn | 1.03, +0.25, +0.38 |
| fb latency, clock to fb delay | N, 90 ps |

Against the tt fits of the model bench (tt, schematic fits), the nominal ring puts every N in the same band or the next slower one, with Kdac and Kprop 4% to 20% lower at the preset.

### Cold lock and wake in the model bench

After the Python figures, the model bench builds `ophid_logic` with Icarus in `$SIGNOFF_DIR/sequence` and runs `tests/logic_tb/sequence_cases.py` under cocotb around the plant with the corner's fits (`model.rtl.Sequence`). At each N of 12, 13, 18, 23 and 24 the logic leaves reset, `conf.n` is written during the bias wait, and the whole sequence runs until `locked` rises: bias wait, band search, Kdac and Kprop counts, trim, divider phase reset and the closed loop. `cold_lock_us` is the worst N, from the release of reset to `locked`.

After 200 more cycles the logic is put in standby four times for 50 cycles, the ring is shifted by +1%, −1%, −1% and +1% in turn, and each wake runs for 400 cycles. `relock_us` is now this RTL figure: the worst time from the `ctrl` write that ends standby to the last cycle outside 100 ps of the final phase error, and every wake must end locked. The Python wake of the bench figures above still runs and is logged as a cross-check, but its figure is no longer printed. An N whose cold start never locks (cal_fail, or no lock within the run of 4000 cycles) reads `cold_lock_us` as that whole run, 80 µs, and its missing wakes read `relock_us` as the whole wake run, 8 µs. A wake that does not settle or ends unlocked reads 8 µs too. Both rows then fail, and every other figure is still printed. If the RTL run itself fails (no cocotb, a build error, no or garbled records, an N without a record), both figures read the whole runs, every figure is printed, and the bench then exits with an error. `tests/test_plant.py` checks both cases with a stand-in runner. The RTL part adds about 5 s to the bench.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| `cold_lock_us`, Kprop over 32 cycles | 11.26 | 11.12 | 11.28 | ≤ 30 |
| `cold_lock_us`, Kprop over 16 cycles | 10.62 | 10.64 | 10.72 | ≤ 30 |
| `relock_us` (RTL) | 1.08 | 1.12 | 1.10 | ≤ 2 |
| Python wake, logged | 1.12 | 1.14 | 1.26 | |

The first and the last two lines come from the model bench with schematic fits, one run a corner. The 16-cycle line is the earlier RTL run through the same cocotb case on the fits of those runs. The two Kprop counts of 32 cycles add 32 reference cycles (0.64 µs) to every calibration. The worst N grew by 0.64 µs at tt, 0.48 µs at ss_hot and 0.56 µs at ff_cold, and single N by 0.30 to 0.76 µs, because the written codes also change the acquisition after the loop closes. Every N locked at every corner, so the cal_fail at N = 12 at ff_cold that an earlier sequencer gave (see the loop logic notes, design failures) did not arise.

### Scratch ring decks stopped on a model check

A copy of a block deck run from another folder stopped at ss_hot with "Fatal: Pclm = -0.00102272 is not positive" on a bias pMOS, and every run in it gave no clock. The block folders carry a `.spiceinit` (`ng_nomodcheck`, `ngbehavior=hsa`), which that folder lacked. With the same `.spiceinit` the deck ran, so any deck copied out of a block folder needs it beside it.
