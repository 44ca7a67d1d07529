# Loop model

The loop model (`model/`) steps the PLL one reference edge at a time. Its parameters are fitted at the corner it runs in, from short ngspice runs of the transistor blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so no number is carried over from an earlier run. The bench `model` (`python3 benches/model_bench.py`) fits the blocks, trims the loop at every N and prints the bandwidth, peaking, relock, settling, wander and damping figures. The lock run (bench `loop`) calls the same fits and runs the model on its own step, preset and codes.

## Equations

Between two reference edges the ring runs at

f = f(band, I_tail) + Kvco,I · Gm · v(t)

where I_tail is the DAC current of the code that the ΣΔ gives plus the transconductor's standing current, and v(t) is the charge left on `vprop`. Each PFD pulse of width e adds a charge Icp·e (up current when fb is late, dn current when it is early) plus (Iup − Idn) times the reset overlap, and the charge decays with the ripple pole τ. A charge Q therefore moves the ring by Kvco,I·Gm·R·Q cycles in all, spread over the next few nanoseconds. The fb edge is the N-th ring edge after the previous one, plus the divider's clock-to-fb delay, and the phase error is e = t_fb − t_ref (positive when fb is late).

The converter turns |e| into a count

c = floor(g · (64/m) · fvco · |e| + c0)

with its own offset c0 for up and dn, full scale 7, and ovr when the trip would come after the window closes at 0.75 Tref. The sign is 1 for a late fb. The count reaches the filter at the next reference edge, and the new DAC code drives the ring from that edge on.

The filter (`model/logic.py`) mirrors the RTL's `ophid_filter` bit for bit: an 11.8 word clamped to 64.0 and 1983.0, a count-0 step d that starts at 256 LSB (one DAC step), moves the word by the d held before each result, halves at each reversal of the sign of count-0 results down to 1 LSB (1/256 of a step), and returns to 256 LSB on closing, on wake, on ovr and on any count of 2 or more. A count c ≥ 1 moves the word by sign·(c·64·2^ki + d). A first-order ΣΔ of the fraction gives the DAC code. `logic.FRACTION` holds the number of fraction bits, and code that converts between the word and DAC codes must use it.

## Fits

| Parameter | Block run | Fit |
|---|---|---|
| f(band, I_tail) | bias, idle pump, gm, idac and vco as in the lock run's tuning deck, 30 fF on `clk`, bands 0 to 31 at codes 256, 1024 and 1791 and four more points (19 in all), 8 periods after 3 | period = A(x) + band·B(x) + band²·C(x), x = ln(I/100 µA), A and B quadratic, C linear |
| I_tail(code) | the same runs | offset + slope·code (+ band) |
| Kdac, Kprop check | the same chain at the N = 24 preset ± 128 codes, and with the pump's up and then its dn held at code 4 through the PFD's hold ports | compared with the fit, not used by it |
| Gm·R | the held-pump runs | tail current change over twice the held pump current |
| Icp per code, up and dn | forced pump with `vprop` held at `vcm`, codes 8, 24 and 63 | slope of a line |
| Reset overlap | PFD into the pump and the gm, ref and fb 1 ps apart | overlap of `up` and `dn` at vdd/2 |
| R and τ of `vprop` | AC impedance of `vprop` with the pump idle and the real gm on it | low-frequency value and −3 dB point |
| T2D gain and offsets | one transient of 10 errors from 0.2 to 1.6 ns, both signs, at 1.2 GHz, m = 16, N = 24 | least squares through c + 0.5 of the counts 1 to 6 |
| fb latency and delay | fbdiv at 1.2 GHz, N = 24, sync released between clock edges | whole ring cycles and the remainder |

The trim (`loop.trim`) picks the band as the calibration does, presets the word to the code for N·50 MHz, takes Kdac from the fitted ring at the preset ± 1/16 of full scale and Kprop from the held pump at code 4, and then writes icp, m and ki with the arithmetic of the lock run (α = 0.20, ζ = 1.2).

All block runs of one corner take 300 to 340 s on one core (model bench, schematic, with four benches sharing the machine). A failed simulation, a failed measure or a garbled result stops the bench with a non-zero exit.

## Interface

The lock run imports the model as follows.

| Call | Returns |
|---|---|
| `blocks.fit(corner_name, vdd, header_path, netlist_path, folder, log=print)` | a `blocks.Params` of the fits, after running the block decks in `folder` |
| `loop.trim(params, n)` | dict with `band`, `integ`, `icp`, `ratio`, `ki`, `kdac_hz`, `kprop_hz_per_a`, `alpha`, `beta` |
| `loop.step_response(params, codes, n, step_s, preset_error, cycles)` | numpy array of e per reference cycle (s), cycle 0 being the first compared edge, with fb `step_s` late |
| `loop.settle_cycles(errors, tolerance_s)` | first cycle after which abs(e − e[−1]) stays within the tolerance |

`step_response` uses the codes it is given (`band`, `integ`, `icp`, `ratio`, `ki`) and never trims again. It scales the fitted ring so that the preset runs at N·50 MHz·(1 + `preset_error`).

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
| `bw_low_mhz` | 1.70 | 1.61 | 1.66 | ≥ 1.5 |
| `bw_high_mhz` | 2.16 | 2.22 | 2.18 | ≤ 3.0 |
| `peaking_db` | 1.16 | 1.03 | 1.15 | ≤ 2 |
| `relock_us` (RTL wake) | 1.18 | 1.24 | 1.16 | ≤ 2 |
| `cold_lock_us` (RTL sequence) | 10.86 | 10.74 | 10.8 | ≤ 30 |
| `settle_01_cycles` | 50 | 41 | 44 | |
| `settle_02_cycles` | 58 | 47 | 46 | |
| `settle_05_cycles` | 56 | 51 | 53 | |
| `wander_ps` | 1.65 | 1.47 | 2.33 | < 3 |
| `zeta_min` | 1.175 | 1.176 | 1.162 | ≥ 1.08 |
| `zeta_max` | 1.245 | 1.242 | 1.256 | ≤ 1.32 |

These come from `signoff sim signoff/ophid.toml model --corner C` with the pump LSB at 3.5 µA and the sequencer that measures a nominal preset from the guard edge (schematic fits). With the pump LSB at 2.5 µA the trim had no pump code for N = 23 and 24 at ss_hot with the preset at code 1770, and with the earlier sequencer the RTL's cold start ended in cal_fail at N = 12 at ff_cold, because its nominal preset of code 179 lay below the guard window of band 31, the slowest band, whose measured preset is code 480.

All figures come from the model bench with schematic fits, in one run a corner, with the filter at a floor of 1/256 and 8 fraction bits. The targets of bandwidth, peaking and relock are the specification's rows, and those of wander and ζ come from the design review (R3 and R2). The bench took 382 s of wall time at tt, 389 s at ss_hot and 498 s at ff_cold on one core, with four benches sharing the machine.

The fitted block values of the same runs are listed below.

| Value | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring fit, rms over 19 points | 0.35% | 0.85% | 0.79% |
| Ring fit at the check point (band 13, code 700) | −0.15% | −0.36% | +0.18% |
| Kdac at the N = 24 preset, counted and fitted (kHz) | 227.8, 220.1 | 135.0, 133.8 | 328.6, 319.7 |
| Kprop at the N = 24 preset, counted and fitted (MHz/µA) | 3.448, 3.327 | 1.836, 1.852 | 5.380, 5.276 |
| Gm·R | 1.469 | 1.321 | 1.613 |
| Pump LSB, up and dn (µA) | 2.456, 2.474 | 2.154, 2.149 | 2.865, 2.904 |
| PFD reset overlap (ps) | 122 | 146 | 97 |
| R on `vprop` (kΩ) and ripple pole (ns) | 9.64, 2.64 | 11.49, 3.51 | 8.08, 1.98 |
| T2D gain, offset up and dn (counts) | 1.029, +0.25, +0.38 | 1.029, +0.25, +0.38 | 1.029, +0.25, +0.38 |
| fb latency after the first clock edge, clk to fb delay | N, 93 ps | N, 122 ps | N, 75 ps |
| Block runs on one core | 342 s | 299 s | 324 s |

## Count-0 floor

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

## What the model leaves out

The ring, DAC and transconductor are static maps, so the DAC's settling, the gm's own bandwidth and the supply are not modelled. The ring's load is the tuning deck's 30 fF, not the dividers and converter, so its absolute frequency can differ from the whole PLL's, and the lock run passes its own measured preset error for that reason. The converter is fitted at one clock and one m from integer counts, so its gain and offsets resolve only to about a tenth of a count (tt and ff_cold gave the same fit), its arbiter is ideal, and ovr follows a charge-and-discharge timing estimate. The logic's delay between a reference edge and `sync` is not included. Random jitter (`rj_ps`) is not printed yet, because the tail-noise fold-in is not in the model.

## Design failures

### Peaking far above 2 dB in lock

Every N and both guard presets showed 3.3 to 6.1 dB of peaking at tt and up to 6.35 dB at ff_cold (model bench, schematic fits, with the earlier 2 ps reference and −100 dBc/Hz ring), with the trim at ζ = 1.16 to 1.25. In lock the count is 0 and the integral path was a relay of d = 1/32 of a DAC step. With a few picoseconds of in-lock error its gain was several times the designed β, so the effective ζ was far below 1.2, most of all at the bottom of the guard window, where Kdac is largest. The floor of d is now 1/256 of a step, which gives at most 1.37 dB in the sweep of the section Count-0 floor.

### No pump code at the top of the guard window at ss_hot

With the preset at code 1770 at ss_hot, N = 23 and 24 need a pump code of about 70 (Kprop 1.32 and 1.38 MHz/µA, model bench, ss_hot, schematic fits), above the 6-bit pump's 63, so neither the trim nor the RTL's calibration can set α there. The nominal preset at N = 24 already takes code 52. Gm·R is lowest at ss_hot (1.32) and the ring tunes weakly at high tail current, which together halve Kprop against the bottom of the window. The fix lies in the pump or transconductor range and is not made here.

### Limit cycle over 3 ps at ff_cold

The noiseless lock at N = 12 wandered by 3.58 ps rms at ff_cold (model bench, ff_cold, schematic fits), over the 3 ps of R3, and by 4.1 to 4.4 ps with the preset at code 280 in the sweep. With the floor at 1/256 the sweep's worst case is 2.62 ps at ff_cold. What is left comes from the DAC's ΣΔ, as the section Count-0 floor shows.

### Cross-spectrum unconverged with the budget's noise

With the reference at the crystal's floor and the ring at its 6 ps share, the bench's cross-spectrum over 2^19 cycles read 0.26 to 2.30 MHz and 7.5 to 11.3 dB at tt (model bench, tt, schematic fits), against 1.73 to 2.15 MHz and at most 1.37 dB from the tone probe on fits of the same block decks. The ring's noise at fb is 37 to 38 dB above the reference's near the corner, so the estimate would need about a hundred times more cycles. The fix is to read the transfer from reference tones, as the floor sweep does, and it is not made in the bench yet.

### Product-form ring fit missed by 5%

A fit of the form period = (c0 + band·cu)·g(I) left a 4.9% rms error and put Kdac and Kprop about 10% off the direct counts at tt, because the low bands tune far less with current than the high ones (0.58 to 0.52 ns over the guard window in band 0, 2.72 to 1.75 ns in band 31). The fit now lets the current law vary with the band, which gives 0.35% rms over 19 points, −0.12% at a check point off the grid, and Kdac and Kprop within 4% of the direct counts at every corner.

### An fb edge right after the reference edge read as the divider delay

When the N-th ring edge came before a reference edge but the retimed fb edge came after it, the model read the error as exactly the divider's delay (93 ps) for one cycle. The crossing time is now kept when the ring edge comes first.

### Halving before the step

The first Python filter halved d before moving the word on a sign reversal, one result early. The RTL moves the word by the d held before the result, and the Python filter now does the same. The RTL comparison in `tests/test_model.py` gives the same phase error at every edge since.

## RTL sequence around the model

`model/plant.py` is the chip as the logic sees it. `Plant.step(outputs)` takes the logic's outputs as they stand after a rising edge of `ref` and returns the T2D's `cnt`, `sign` and `ovr` as the logic samples them on the next edge. The ring, pump, ripple charge and phase-mode converter are those of `loop.Loop`, with the fitted `Params`, so the plant adds only what the closed-loop model leaves to its caller:

| Block | Behaviour in the plant |
|---|---|
| Ring | fitted map of band and tail current, with the DAC current of `dac` and the gm's standing current, the proportional charge through the ripple pole, and ±Gm·R·Icp on the tail while `hold_up` or `hold_dn` is high (Icp at the code on `icp`) |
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

A logic output that is missing, not an integer or outside its port's range raises `ValueError`, and so does a divider released with N under 12. `tests/test_plant.py` checks the cal-mode count against 16·Tref·f of the fitted ring, the phase-mode count and sign against placed errors of ±0.2 to ±1 ns at 1.2 GHz, a stopped fb and the rejection of garbled outputs.

### Nominal parameters

The logic bench runs with no corner, so `plant.nominal_params()` builds a `Params` from stated values instead of block runs. They are round figures of the tt fits, not a fit. The ring period is linear in the band between the tt periods of bands 0 and 31 at both guard-window ends and follows a power law of the tail current, which the usual ring fit turns into coefficients (0.08% rms).

| Value | Nominal |
|---|---|
| Period at codes 256 and 1791, band 0 | 0.58, 0.52 ns |
| Period at codes 256 and 1791, band 31 | 2.72, 1.75 ns |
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

After 200 more cycles the logic is put in standby four times for 50 cycles, the ring is shifted by +1%, −1%, −1% and +1% in turn, and each wake runs for 400 cycles. `relock_us` is now this RTL figure: the worst time from the `ctrl` write that ends standby to the last cycle outside 100 ps of the final phase error, and every wake must end locked. The Python wake of the bench figures above still runs and is logged as a cross-check, but its figure is no longer printed. An N that does not lock or relock leaves both `cold_lock_us` and `relock_us` unprinted, so their rows fail. The RTL part adds about 5 s to the bench.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| `cold_lock_us` | 10.70 | 10.80 | not printed | ≤ 30 |
| `relock_us` (RTL) | 1.18 | 1.16 | not printed | ≤ 2 |
| Python wake, logged | 1.16 | 1.24 | 1.28 | |

All figures come from the model bench with schematic fits, one run a corner. At ff_cold the sequence ended in cal_fail at N = 12, because the first preset in band 31 fell below the guard window (see the loop logic notes, design failures), so neither figure was printed there. Over the other four N it locked within 10.66 µs and relocked within 1.12 µs. At ss_hot the calibration put N = 23 and 24 at codes 717 and 1064 with pump codes 45 and 47, so the missing pump code at the top of the guard window (see the design failures above) did not arise in the RTL's own sequence.
