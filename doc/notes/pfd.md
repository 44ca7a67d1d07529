# PFD and charge pump design notes

The PFD is a pair of precharge flip-flops (a precharged node x, an evaluate node y and a weak keeper) reset by a NOR of the two evaluate nodes. The pump steers binary-weighted current sources either into `vprop` or into `vcm`, which is driven by a two-stage buffer from a half-supply divider. The failures met while designing them are listed below, with the run that showed each one.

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

These are schematic simulations of the `pfd` and `cp` testbenches.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `reset_ps` | 136 | 175 | 109 |
| `pulse_1ps_up_ps` | 1.34 | 1.39 | 1.32 |
| `pulse_1ps_dn_ps` | 1.34 | 1.38 | 1.34 |
| `gain_ok` | 1 | 1 | 1 |
| `icp_up_ua` (code 40) | 99.3 | 99.7 | 99.3 |
| `icp_dn_ua` (code 40) | 99.9 | 99.4 | 100.5 |
| `mismatch_pct` | 1.85 | 3.50 | 2.09 |
| `vcm_v` | 0.900 | 0.855 | 0.945 |
| `vcm_shift_mv` | 0.16 | 0.64 | 0.09 |
| `vprop_peak_mv` (R = 5 kΩ, Cr = 1 pF) | 85.3 | 77.6 | 93.4 |

With the loop filter at 10 kΩ and 0.5 pF, the `cp` testbench at tt gives 161 mV of `vprop` peak for the 1 ns pulse at code 40, with the currents and mismatch unchanged. The other corners were not rerun after that change.

The worst mismatch is always at code 63 with `vprop` 0.3 V above `vcm`, where the pfet sources have the least headroom. Note that `vcm` is half of `vdd` rather than a fixed voltage, which keeps that headroom equal for up and dn at every supply. The vcm buffer's stability was judged from the transient only (under 3.5 mV of peak-to-peak disturbance on `vcm` around the 1 ns pulse), not from a loop-gain or phase-margin analysis.

## Pump code range too small at the slow corner

With R = 5 kΩ the lock run's gain trim at tt asked for pump code 57 of 63 to reach α = 0.2 (transconductor at 179 µS), and the slow corner, whose ring and transconductor gains are both lower, would have needed more than 63. The filter resistor was doubled to 10 kΩ and Cr halved to 0.5 pF, which keeps R·Cr at 5 ns and Gm·R a ratio of the same poly, and brings the typical code near 30.
