# PFD and charge pump design notes

The PFD is a pair of precharge flip-flops (a precharged node x, an evaluate node y and a weak keeper) reset by a NOR of the two evaluate nodes. Two static inputs, `hold_up` and `hold_dn`, force the outputs for the gain trim. The pump steers binary-weighted current sources either into `vprop` or into `vcm`, which is driven by a two-stage buffer from a half-supply divider. The pump's loop filter, its ripple pole and the behaviour of `vprop` between pulses are covered in the pump notes. The failures met while designing them are listed below, with the run that showed each one.

## Hold inputs

The gain trim counts the ring with the pump's up and then its dn held on at a small pump code, so that `vprop` sits at `vcm` ± Icp·R. The holds act on the first stage after each flip-flop, so the flip-flops, the reset and the keepers run as before and the outputs return to the flip-flop state when the hold is released.

| `hold_up` | `hold_dn` | `up` | `upb` | `dn` | `dnb` |
|---|---|---|---|---|---|
| 0 | 0 | PFD | PFD | PFD | PFD |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 | 0 |

The first inverter of each output became an and-or-invert gate, and the always-on pass gate that makes `upb` became a transmission gate that opens while either hold is high, with two minimum devices that set or clear its output. The holds are static, so you must change them only while the pump code is settled and the result of the converter is ignored. The `pfd` testbench drives a fifth copy with `hold_up` high from 4 to 24 ns and `hold_dn` high from 28 to 48 ns, each window with a late and then an early `fb` edge, and releases both before a 1 ns error at 52 ns. `hold_ok` is 1 when the held output stays above 90% of vdd and the other below 10% in both windows and the net pulse after the release is 1 ns within 100 ps.

## Output skew from the hold gate

With the and-or-invert stage at the size of the old 1.5/0.75 µm inverter, `up` rose 12.3 ps after `upb` fell (tt), against 3.5 ps before, because the series devices are slower than the pass gate that they must match. At 4/2 µm the skew is within 3 ps at tt.

## Reset overlap at ss_hot

The reset overlap was 175 ps at ss_hot against the 150 ps target. The wider hold stage alone brought it to 154 ps, and widening the reset pull-downs of `xu` and `xd` from 1 to 1.5 µm brought it to 144 ps (`pfd` testbench, ss_hot, schematic). Two faster versions were tried and rejected. Widening the reset NOR's pfets to 2.5 µm, or the pull-downs to 2 µm together with the `yu` and `yd` pull-ups at 2.5 µm, left no pulse on the late side at 1 ns of skew, because the evaluate node of that side was reset before it had fallen through the next inverter's threshold. Widening the NOR's pfets to 2 µm gave 131 ps but shortened the late side's pulse to 72 ps, so the net pulse at 1 ns came out 1105 ps and `gain_ok` failed.

## Testbench stopped on 1 ps edge pairs

The first `pfd` testbench repeated its edges every 20 ns with PULSE sources and measured the second edge pair. At 22 ns ngspice cut its time step to 2.5e-24 s next to the 1 ps edge pair and stopped, with PULSE and with PWL sources alike, because at that time the step falls below double-precision resolution. The measured edges were moved to 2 ns, and the later edges only test `clr`.

## Control-block comparisons read as redirection

In the first testbench runs `<` and `>` inside `let` and `if` were taken as file redirection, so the overlap and `gain_ok` lines failed. The decks now use `lt`, `gt` and `eq`, and form maxima and minima with `abs`.

## Reset overlap of 295 ps

The first PFD built its reset as two NAND stages after the output inverters, and the keeper was a long-channel inverter on the buffered node. The `pfd` testbench at tt measured 295 ps of overlap against the 150 ps target. The reset was moved to a NOR of the evaluate nodes (three stages around the loop), the keeper became one weak pfet, and the first inverter and the reset pull-down were widened, which gave 136 ps at tt.

## Wrong sign at 1 ps

With the pump switch gates on the outputs (pfets on `up` and `upb`, nfets on `dn` and `dnb`), the up pulse came out 6.8 ps narrower than the dn pulse at zero skew, so a 1 ps late `fb` gave a net dn pulse. The two gate types load their drivers differently on the rising and the falling edge. Each output now also carries a 3 um gate of the other type, so up and dn see the same load, and the offset dropped to 0.65 ps.

## Offset from the reset stack order

The remaining 0.65 ps came from the reset NOR, where `yu` drove the top pfet of the stack and `yd` the bottom one, so the two evaluate nodes had different loads. Two parallel stacks in opposite order removed it (+1.34 ps and -1.34 ps net at +1 ps and -1 ps of skew, tt).

## Pump figures lost between operating points

In the `cp` testbench every `op` starts a new plot, and vectors made with `let` in the previous plot could no longer be read, so the results came out empty. Results are now kept in control variables with `set`.

## Up current 2.4% low

At code 40 the first pump gave 97.5 uA up and 99.9 uA dn at `vprop` = `vcm` (tt), and 3.6% mismatch at code 63 and +0.3 V. The pfet array runs at about 0.85 V source-drain against 1.1 V on its diode. The pfet diode was narrowed from 4 to 3.9 um per unit, which moved the worst case to 1.9% at tt and 3.5% at ss_hot.

## Results

These are schematic simulations of the `pfd` and `cp` testbenches (`signoff sim signoff/ophid.toml pfd` and `cp` at each corner), with the hold inputs, the 0.32 pF ripple capacitor and the transconductor on `vprop`. The loaded pump now carries the transconductor and the bias block, so its `vcm` figures are not comparable with earlier runs.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `reset_ps` | 120.1 | 144.4 | 95.1 |
| `pulse_1ps_up_ps` | 1.54 | 1.89 | 1.48 |
| `pulse_1ps_dn_ps` | 1.54 | 1.89 | 1.48 |
| `net_1ns_up_ps` | 1035 | 1062 | 1026 |
| `gain_ok` | 1 | 1 | 1 |
| `upb_skew_ps` | −2.3 | 1.8 | −8.4 |
| `hold_ok` | 1 | 1 | 1 |
| `icp_up_ua` (code 40) | 99.3 | 99.7 | 99.3 |
| `icp_dn_ua` (code 40) | 99.9 | 99.4 | 100.5 |
| `mismatch_pct` | 1.85 | 3.50 | 2.09 |
| `vcm_v` | 0.900 | 0.855 | 0.945 |
| `vcm_shift_mv` | 1.49 | 2.08 | 1.07 |
| `vprop_peak_mv` (1 ns at code 40) | 219.9 | 175.1 | 276.7 |
| `ripple_pole_ns` | 3.36 | 4.59 | 2.52 |

The worst mismatch is always at code 63 with `vprop` 0.3 V above `vcm`, where the pfet sources have the least headroom. Note that `vcm` is half of `vdd` rather than a fixed voltage, which keeps that headroom equal for up and dn at every supply. The vcm buffer's stability was judged from the transient only, not from a loop-gain or phase-margin analysis. With the transconductor's input on `vcm` it moves by 6.4 to 8.4 mV peak to peak around the pulses (`vcm_kick_mv`).

## Pump code range too small at the slow corner

With R = 5 kΩ the lock run's gain trim at tt asked for pump code 57 of 63 to reach α = 0.2 (transconductor at 179 µS), and the slow corner, whose ring and transconductor gains are both lower, would have needed more than 63. The filter resistor was doubled to 10 kΩ and Cr halved to 0.5 pF, which keeps R·Cr at 5 ns and Gm·R a ratio of the same poly, and brings the typical code near 30. Cr was later reduced to 0.32 pF, so that the ripple pole with the transconductor's input stays under 5 ns (see the pump notes).
