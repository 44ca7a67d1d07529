# Loop model

The loop model (`model/`) steps the PLL one reference edge at a time. Its parameters are fitted at the corner it runs in, from short ngspice runs of the transistor blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so no number is carried over from an earlier run. The bench `model` (`python3 benches/model.py`) fits the blocks, trims the loop at every N and prints the bandwidth, peaking, relock, settling, wander and damping figures. The lock run (bench `loop`) calls the same fits and runs the model on its own step, preset and codes.

## Equations

Between two reference edges the ring runs at

f = f(band, I_tail) + Kvco,I · Gm · v(t)

where I_tail is the DAC current of the code that the ΣΔ gives plus the transconductor's standing current, and v(t) is the charge left on `vprop`. Each PFD pulse of width e adds a charge Icp·e (up current when fb is late, dn current when it is early) plus (Iup − Idn) times the reset overlap, and the charge decays with the ripple pole τ. A charge Q therefore moves the ring by Kvco,I·Gm·R·Q cycles in all, spread over the next few nanoseconds. The fb edge is the N-th ring edge after the previous one, plus the divider's clock-to-fb delay, and the phase error is e = t_fb − t_ref (positive when fb is late).

The converter turns |e| into a count

c = floor(g · (64/m) · fvco · |e| + c0)

with its own offset c0 for up and dn, full scale 7, and ovr when the trip would come after the window closes at 0.75 Tref. The sign is 1 for a late fb. The count reaches the filter at the next reference edge, and the new DAC code drives the ring from that edge on.

The filter (`model/logic.py`) mirrors the RTL's `ophid_filter` bit for bit: an 11.6 word clamped to 64.0 and 1983.0, a count-0 step d that starts at 64 LSB, moves the word by the d held before each result, halves at each reversal of the sign of count-0 results down to 2 LSB, and returns to 64 LSB on closing, on wake, on ovr and on any count of 2 or more. A count c ≥ 1 moves the word by sign·(c·16·2^ki + d). A first-order ΣΔ of the fraction gives the DAC code.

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

The jitter transfer is the cross-spectrum of reference and fb phase over 2^17 locked cycles (Hann windows of 512 cycles with half overlap). The reference carries 2 ps rms of white jitter, and the ring has white FM of 1e-16 s per second (about −100 dBc/Hz at 1 MHz from 1 GHz). A crystal gives only about 0.5 ps, but the estimate would not converge within the bench's time with that. Every N is run with its preset just inside each end of the guard window (codes 280 and 1770), by scaling the fitted ring. The settling rows take the worse of both signs of the preset error, and the relock row the worst of both signs of a 1% error at every N and four ring phases at the divider's release.

The wake is modelled in Python, not run through the RTL's sequencer: the ring starts (5 cycles), is counted for 16 cycles at the held codes, the word is corrected with the stored Kdac (2 cycles), the divider is released on a reference edge, and the loop closes with d at one DAC step.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| `bw_low_mhz` | 2.42 | not printed | 2.43 | ≥ 1.5 |
| `bw_high_mhz` | 3.21 | not printed | 3.25 | ≤ 3.0 |
| `peaking_db` | 6.12 | not printed | 6.35 | ≤ 2 |
| `relock_us` | 1.16 | 1.24 | 1.20 | ≤ 2 |
| `settle_01_cycles` | 50 | 41 | 58 | |
| `settle_02_cycles` | 55 | 46 | 53 | |
| `settle_05_cycles` | 48 | 52 | 61 | |
| `wander_ps` | 2.56 | 2.55 | 3.58 | < 3 |
| `zeta_min` | 1.163 | not printed | 1.161 | ≥ 1.08 |
| `zeta_max` | 1.248 | not printed | 1.268 | ≤ 1.32 |

At ss_hot the trim has no pump code for N = 23 and 24 with the preset at code 1770, so the bench leaves out the bandwidth, peaking and ζ lines and those rows fail (see the design failures below). Over the cases that could be trimmed there, the bandwidth ran from 1.94 to 3.16 MHz and the peaking reached 5.56 dB.

All figures come from the model bench with schematic fits, in one run a corner. The targets of bandwidth, peaking and relock are the specification's rows, and those of wander and ζ come from the design review (R3 and R2). The bench took 377 s of wall time at tt, 319 s at ss_hot and 350 s at ff_cold on one core, with four benches sharing the machine. Four seeds of the noisy run at N = 24 with the preset at code 280 (tt fits) scatter by 0.12 MHz in bandwidth and 0.36 dB in peaking (standard deviation), so a bandwidth within about 0.2 MHz of a limit is not decided by the model.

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

## What the model leaves out

The ring, DAC and transconductor are static maps, so the DAC's settling, the gm's own bandwidth and the supply are not modelled. The ring's load is the tuning deck's 30 fF, not the dividers and converter, so its absolute frequency can differ from the whole PLL's, and the lock run passes its own measured preset error for that reason. The converter is fitted at one clock and one m from integer counts, so its gain and offsets resolve only to about a tenth of a count (tt and ff_cold gave the same fit), its arbiter is ideal, and ovr follows a charge-and-discharge timing estimate. The logic's delay between a reference edge and `sync` is not included. Random jitter (`rj_ps`) and cold lock (`cold_lock_us`) are not printed yet, because the tail-noise fold-in and the RTL's own cold sequence are not in the model.

## Design failures

### Peaking far above 2 dB in lock

Every N and both guard presets show 3.3 to 6.1 dB of peaking at tt (model bench, tt, schematic fits), with the trim at ζ = 1.16 to 1.25, and ff_cold reaches 6.35 dB. In lock the count is 0 and the integral path is a relay of d = 2 LSB (1/32 of a DAC step). With a few picoseconds of in-lock error its gain is several times the designed β, so the effective ζ is far below 1.2. The peaking is largest at the bottom of the guard window, where Kdac is largest. The fix lies in the design (a smaller floor for d or a gain that follows the in-lock error) and is not made here.

### No pump code at the top of the guard window at ss_hot

With the preset at code 1770 at ss_hot, N = 23 and 24 need a pump code of about 70 (Kprop 1.32 and 1.38 MHz/µA, model bench, ss_hot, schematic fits), above the 6-bit pump's 63, so neither the trim nor the RTL's calibration can set α there. The nominal preset at N = 24 already takes code 52. Gm·R is lowest at ss_hot (1.32) and the ring tunes weakly at high tail current, which together halve Kprop against the bottom of the window. The fix lies in the pump or transconductor range and is not made here.

### Limit cycle over 3 ps at ff_cold

The noiseless lock at N = 12 wanders by 3.58 ps rms at ff_cold (model bench, ff_cold, schematic fits), over the 3 ps of R3, and by 2.56 ps at tt. It is the relay of the previous section with no noise to break it. The fix belongs to the same design change.

### Product-form ring fit missed by 5%

A fit of the form period = (c0 + band·cu)·g(I) left a 4.9% rms error and put Kdac and Kprop about 10% off the direct counts at tt, because the low bands tune far less with current than the high ones (0.58 to 0.52 ns over the guard window in band 0, 2.72 to 1.75 ns in band 31). The fit now lets the current law vary with the band, which gives 0.35% rms over 19 points, −0.12% at a check point off the grid, and Kdac and Kprop within 4% of the direct counts at every corner.

### An fb edge right after the reference edge read as the divider delay

When the N-th ring edge came before a reference edge but the retimed fb edge came after it, the model read the error as exactly the divider's delay (93 ps) for one cycle. The crossing time is now kept when the ring edge comes first.

### Halving before the step

The first Python filter halved d before moving the word on a sign reversal, one result early. The RTL moves the word by the d held before the result, and the Python filter now does the same. The RTL comparison in `tests/test_model.py` gives the same phase error at every edge since.
