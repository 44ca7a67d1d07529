# PFD and charge pump design notes

The PFD is a pair of precharge flip-flops (a precharged node x, an evaluate node y and a weak keeper). A NOR of the two evaluate nodes (`rst`) starts a delayed reset, and every output pulse ends on that delayed reset, not on the flip-flops. The flip-flops reset from the same edge. Two static inputs, `hold_up` and `hold_dn`, force the outputs for the gain trim. The pump steers binary-weighted current sources either into `vprop` or into `vcm`, which is driven by a two-stage buffer from a half-supply divider. The pump's loop filter, its ripple pole and the behaviour of `vprop` between pulses are covered in the pump notes.

## Output stages

| Node | Function | Drives |
|---|---|---|
| `rstb` | not `rst` | `rstu`, `rstd`, `rstf` |
| `rstu`, `rstd` | `rst` or `hold_dn`, `rst` or `hold_up` | the first output gate of each side |
| `rstf` | `rst`, delayed like `rstu` | the reset devices of both flip-flops |
| `pu` | `hold_up` or not(`yu` or `rstu`) | `upb` inverter |
| `upb` | not `pu` | up switch into `vprop`, `up` inverter |
| `up` | not `upb` | up dump switch, converter input |
| `pd` | `hold_dn` or not(`yd` or `rstd`) | `dnx` inverter |
| `dnx` | not `pd`, loaded like `upb` | `dn` inverter |
| `dn` | not `dnx` | dn switch out of `vprop`, `dnb` inverter, converter input |
| `dnb` | not `dn` | dn dump switch |

A pulse starts one gate after the evaluate node falls and ends one gate after `rstu` or `rstd` rises, so both sides end on the same edge and the end does not depend on how far the late side's stages had swung. The up switch into `vprop` is on while `upb` is low, two stages after the evaluate node, and the dn switch while `dn` is high, three stages after it. Both windows therefore have the same length. Each dump switch is driven one inverter after its side's `vprop` switch, so a source always has a path while the `vprop` switch closes, and `up` and `dn` reach the converter at the same stage.

Every output net carries a 6 µm pfet gate and a 3 µm nfet gate: the pump switch of its own side and a balancing gate of the other side's switch type and size. `dnx` carries the same pair, so it switches like `upb`.

## Hold inputs

The gain trim counts the ring with the pump's up and then its dn held on at the hold code (4), so that `vprop` sits at `vcm` ± Icp·R.

| `hold_up` | `hold_dn` | `up` | `upb` | `dn` | `dnb` |
|---|---|---|---|---|---|
| 0 | 0 | PFD | PFD | PFD | PFD |
| 1 | 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 1 | 0 | 1 | 0 |

A high `hold_up` sets `pu` through a 1 µm pfet (XMu13) and opens the series pull-down of `pu`, and it holds `rstd` high, which clears `pd`. `hold_dn` acts on the dn side in the same way. The flip-flops and the reset run as before, so the outputs return to the flip-flop state when the hold is released. The holds are static, so you must change them only while the pump code is settled and the result of the converter is ignored. The `pfd` testbench drives a fifth copy with `hold_up` high from 4 to 24 ns and `hold_dn` high from 28 to 48 ns, each window with a late and then an early `fb` edge, and releases both before a 1 ns error at 52 ns. `hold_ok` is 1 when, from 1 ns after each hold edge to the end of its window, the held output stays above 90% of vdd and the other below 10%, and the net pulse after the release is 1 ns within 100 ps.

## Pump charge against skew

The `pfd_cp` testbench drives the PFD from `ref` and `fb` through `sky130_fd_sc_hd__buf_4` cells. The PFD drives the pump on the bias block with the transconductor on `vprop`, the DAC at mid-code and the stopped ring on the tail, and the converter held in its clear as the load on `up` and `dn`. Its pump code and holds come through `sky130_fd_sc_hd__buf_1` cells from sources that the control section changes between analyses.

1. Three operating points give the replica resistor's value and the held current at the trim's hold code 4, first with `hold_up` and then with `hold_dn`, as |`vprop` − `vcm`| over R.
2. A transient at the loop code 38 runs one settling event on time and then the skews 0, ±5, ±10, ±20, ±50, ±150, ±200 and ±300 ps (positive: `fb` late). The events within ±20 ps come 5 ns apart, the others 7 and 10 ns, so that what a large event leaves on `vprop` falls on the far points only.
3. The charge of each side is the drain current of its switch into `vprop` integrated from 1 ns before to 3 ns after the `ref` edge, and the net charge is their difference.

Every slope is taken over the held current scaled to the loop code, Icp = (Iup,hold + Idn,hold)/2 · 38/4, which is what the trim assumes.

| Figure | Meaning |
|---|---|
| `slope_20`, `slope_50` | slope between −20 and +20 ps, and between −50 and +50 ps |
| `step_min`, `step_max` | smallest and largest slope between adjacent skews from −20 to +20 ps |
| `slope_far_up`, `slope_far_dn` | least-squares slope through 150, 200 and 300 ps on each side |
| `slope_min`, `slope_max` | smallest and largest of all the slopes above |
| `zero_ps` | skew of zero net charge, interpolated, nearest zero |
| `qup0_fc`, `qdn0_fc` | charge of each side at zero skew |
| `up_form_pct`, `dn_form_pct` | each side's charge at zero skew over Icp times the overlap of `up` and `dn` at half supply |
| `balance_pct` | difference of the two charges at zero skew over their mean |

The rows `pump_slope`, `pump_slope_min`, `pump_zero_ps` and `pump_balance` hold the last three figures at every corner, and their `_samples` twins at tt under the kit's mismatch models. Ten fixed seeds are a weak test of a 3-sigma budget (20 ps systematic and 25 ps at 3 sigma from mismatch), so read the spread of `zero_ps` over the samples, not only the worst sample. Skews of ±2 ps are not run. A 10 ps time-step limit moved single charges by up to 0.4 fC against the 20 ps limit that the testbench uses, about 3 ps of Icp, so a 2 ps step cannot be resolved. The run takes about 110 s of CPU at tt, 120 s at ss_hot and 200 s at ff_cold.

## Results

Schematic simulations with estimated wire loads (`signoff sim signoff/ophid.toml pfd pfd_cp --corner C --samples 0` on commit 0699c1e, the 1 µm hold pull-ups), with the dummy load on `up` and the stack nodes' wire loads. The samples line comes from `--samples 10` at tt, run before the hold pull-ups were widened.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `pfd.reset_ps` | 110.5 | 146.2 | 82.0 |
| `pfd.hold_ok`, `gain_ok` | 1, 1 | 1, 1 | 1, 1 |
| `pfd.pulse_1ps_up_ps`, `pulse_1ps_dn_ps` | 0.79, 1.66 | 0.78, 1.68 | 0.65, 1.78 |
| `pfd_cp` held current at code 4, up and dn (µA) | 13.64, 13.52 | 12.12, 11.91 | 15.75, 15.68 |
| `pfd_cp.slope_20` | 1.52 | 1.31 | 1.32 |
| `pfd_cp.slope_50` | 1.18 | 1.24 | 1.21 |
| `pfd_cp.step_min`, `step_max` | 0.89, 2.50 | 1.03, 1.54 | 0.75, 1.65 |
| `pfd_cp.slope_far_up`, `slope_far_dn` | 0.95, 0.92 | 0.98, 0.91 | 0.91, 0.94 |
| `pfd_cp.zero_ps` | 5.7 | 14.6 | 4.0 |
| `pfd_cp.qup0_fc`, `qdn0_fc` | 6.84, 8.61 | 7.95, 10.36 | 5.90, 6.68 |
| `pfd_cp.up_form_pct`, `dn_form_pct` | 51, 64 | 49, 64 | 52, 59 |
| `pfd_cp.balance_pct` | 22.8 | 26.3 | 12.4 |
| `pfd_cp` overlap of `up` and `dn` (ps) | 105 | 142 | 76 |

With the kit's mismatch models at tt, `zero_ps` reads 4.4 to 15.1 ps over the ten samples, `balance_pct` 11.9 to 40.2%, `slope_max` 2.25 to 3.59 and `slope_min` −0.62 to 0.79. Ten fixed seeds test a 3σ budget of the zero's offset only weakly.

The 1 µm hold pull-ups lower nearly every charge by 0.02 to 0.17 fC, because `pu` and `pd` carry a little more drain. Against the same runs on commit d9e8088, with the 0.42 µm pull-ups, the net charges moved by at most 0.21 fC, except at −20 ps at tt, where the dn charge rose by 0.53 fC against the trend of every other point. That one point moves `slope_20` at tt from 1.36 to 1.52, and the 5 ps steps moved `step_min` from 0.29 to 0.89 at tt and from 0.97 to 0.75 at ff_cold, so `pump_slope_min` is now met at tt and missed at ff_cold. These changes lie within the time step's error of up to 0.4 fC on a single charge. `reset_ps` fell by 0.4 to 0.7 ps, and the zero, the balance and the held currents moved by at most 0.5 ps, 1.8 points and 0.01 µA.

The PFD meets its own rows and `cp_t2d` meets its rows, but the pump's charge is not yet linear near zero skew. The slope within ±20 ps is 1.31 to 1.52 times Icp against the 1.25 limit, and the slopes between adjacent points 5 ps apart spread from 0.75 to 2.50, partly from the time step's error. The up side forms only half of Icp times the overlap against 59 to 64% for the dn side, so `pump_balance` misses its 20% at tt and ss_hot. The zero of the net charge is 4 to 15 ps late, within the ±20 ps of `pump_zero_ps` at every corner and in every sample. A 3/3 µm `dnb` inverter, tried against the `vprop` rest error of the former transconductor (see the pump notes), moved the zero 7 to 9 ps later and the balance to 32 to 37%, and it was not kept. The attempts below show why a linear pump did not fit within the 150 ps reset overlap at ss_hot.

## Pump charge steep near zero skew

With the former PFD (outputs ending on the flip-flops' own reset, `upb` made through a 0.5/0.75 µm pass gate), `u2` reached only 1.13 to 1.18 V at zero skew, so `upb` fell only to 0.64 to 0.82 V and the up switch into `vprop` passed almost nothing while dn passed 12.4 to 13.0 fC. The net charge crossed zero with `fb` 38 to 47 ps late, and the slope within ±20 ps was 1.5 to 1.65 times Icp. The late side's pulse shrank as `fb` got later, because the late side's stages had not settled when the reset arrived and each one switched back early. About twenty variants of that structure were tried, and none was kept. Stronger stages after `au` loaded the evaluate node and left a dead zone, inverters in the pump removed the offset but made the charge steeper, and every change that let the late side settle within the reset width made the reset overlap at ss_hot exceed 150 ps.

The PFD was then rebuilt as described above. The failures met on the way are listed next, each with the `pfd_cp` figures at tt unless stated (schematic).

### Dump switch opened before the `vprop` switch closed

The first rebuild drove each dump switch from its own gate, one stage before or after the `vprop` switch of the same side. On the dn side the dump opened one stage before the `vprop` switch closed, and the drain node of the dn sources (`ndn`, about 35 fF) fell by 360 mV in that gap and was then recharged from `vprop`, about 12 fC on top of the dn pulse. Each dump switch is now driven from its side's `vprop` switch gate through one inverter.

### Series hold device shared charge with the output

With the hold devices at the bottom of a three-device pull-down stack, the held-high output of the other side dipped to 1.08 V whenever `ad` and the reset chain switched during a hold, because the output shared its charge with the stack's internal nodes (`pfd` testbench, tt, `hold_ok` 0). The holds now act through `rstu`, `rstd` and a set device on `pu` and `pd` (0.42 µm at first and 1 µm now, see "Held output late at slow and cold"), so no held node is connected to a switching stack.

### First output gate short of full swing

With three series pfets in `pu` (the hold in series with `rstu` and `yu`), `pu` reached only 1.48 to 1.68 V before `rstu` ended it, and the late side's pulse ended earlier the less it had swung. Two series pfets of 6 µm brought `pu` to 1.70 to 1.77 V. At 10 µm `pu` reached 1.82 V and the slope within ±20 ps fell to 1.05, but the overlap of `up` and `dn` grew to 161 ps at tt.

### Up side short of charge

At equal widths of `upb` and `dn` the up side delivered about 3 fC less than the dn side. The up switch into `vprop` conducts only once `upb` is below about 0.46 V, because its source sits at 1.21 V with the n-well at vdd. A narrower pull-up in `rstu` (2.5 µm against 4 µm in `rstd`) balanced the two sides at tt (20.0 and 20.0 fC, `zero_ps` 1.6 at ss_hot), but it made `up` about 22 ps wider than `dn` at the converter's input, which the converter reads as an error, so it was dropped. Tying the switches' n-well to `nup` did not help (7.2 against 9.7 fC, scratch deck).

### Attempts against the reset overlap

| Variant (scratch, schematic) | tt slope ±20 ps | tt zero | tt overlap of `up` and `dn` | `pfd.reset_ps` at ss_hot |
|---|---|---|---|---|
| reset chain 1 to 2 µm, `pu` pfets 6 µm, `rstu` pull-up 4 µm | 1.00 | +22 ps | 188 ps | |
| the same, `rstu` pull-up 2.5 µm | 0.94 | −5.3 ps | 189 ps | |
| reset NOR 3 µm, `rstb` 6/3 µm, `au` 1/0.5 µm | 1.22 | +9.0 ps | 112 ps | 151.2 ps |
| the same, `pu` pfets 8 µm | | | | 184.0 ps |
| the same, `pu` pfets 10 µm | 1.05 | +23 ps | 161 ps | |
| the same, `pu` pfets 8 µm and `upb` pull-up 4 µm | | | 166 ps | |
| reset as a NAND of `au` and `ad`, one stage less | dead zone at +20 ps | | 74 ps | 98.5 ps |
| the same, `pu` pfets 10 µm | 1.33 | +14 ps | 119 ps | 156.3 ps |
| reset NOR 3 µm, `rstu` pull-up 6 µm (kept) | 1.42 | +6.1 ps | 106 ps | 144.8 ps |

The first, second and fifth rows are linear near zero skew, because `pu` and `pd` reach vdd before the reset ends them, but their pulses are 160 to 190 ps wide at tt and would exceed 150 ps at ss_hot. Every variant that keeps the overlap under 150 ps at ss_hot leaves `pu` and `pd` short of vdd on the late side, which brings back a slope of 1.3 to 1.4 within ±20 ps. A fix must make the first output gate rise in well under a third of the reset width without loading the evaluate node, for example by moving the hold and the reset out of its pull-up path.

### Trim of the gain that the loop sees

Because the pulses cannot be formed within the reset row at ss_hot, a trim that counts the in-lock gain was considered. A count with a forced skew of 20 ps moves `vprop` by a thousandth of what the held pump moves it in the same 32 cycles, so the ring's frequency difference drops below one count, and on-chip there is no delay that is known to a few picoseconds (see the plan's review, P6). A trim in closed loop that steps the word by a known number of DAC steps and reads the static phase error from the converter reads the error at 150 ps or more, where the slope is 1.12 to 1.24, not the slope near zero skew, because the converter's step is 75 to 300 ps. Neither was built. The trim still counts the held gain. The slope that the loop itself sees, fitted by the model to the lock run's kick records within ±20 ps, is 1.23, 1.20 and 1.15 of the held pump (tt, ss_hot, ff_cold; model bench, CI run on commit 98766c8, schematic fits), inside the 0.8 to 1.25 that the bandwidth budget allows, and the bandwidth rows are met with it. Over the ten mismatch samples at tt the `pfd_cp` slope within ±20 ps is 1.22 to 1.60 (same run).

## Held output late at slow and cold

In the crossed corners' `pfd` run at ss_cold (ss, 1.71 V, −40 °C) the held `up` read 0.54 V and the held `dn` 0.64 V against 90% of vdd, so `hold_ok` was 0. Both minima fell at 5.0 ns and 29.0 ns, the first point of each check window, and the outputs stayed at 1.71 V for the rest of the hold. The hold was therefore late, not overridden. With `yu` high when the hold starts, the 0.42 µm set device XMu13 charges `pu` and, through XMu16, the stack node `u11b` as well. At ss_cold the held `up` reached 90% of vdd 1.06 ns after the edge of `hold_up`, past the 1 ns that the testbench allows. XMu13 and XMd13 are now 1 µm wide, and the held output reaches 90% after 0.65 ns at ss_cold (scratch copy of the same deck with waveforms). The wider device adds less than 1 fF of drain to `pu` and `pd`, and the standard corners' figures below were rerun with it.

## Converter's sign 14 ps off zero

In the first lock check with these output stages (loop bench at ss_hot, transistor run from lock, schematic), the converter's arbiter read "up" at an error of −10.1 ps, one wrong sign, so `lock_sign` failed, and the cycles from lock wandered between −3 and −31 ps. At the converter's inputs `up` rose 14 ps before `dn` at zero error, because `dn` also drives the `dnb` inverter (6/3 µm) and `up` had nothing in its place. `up` now carries the gates of a dummy 6/3 µm pair. A rerun of the same transistor deck with it read the right sign in every cycle, down to ±2 ps, `up` rising about 5 ps before `dn` at zero error, and cycles from −3 to +13 ps.

## Time step too small on the evaluate stack

The settling run of the same lock check at ff_cold stopped at 1.269 µs with "Timestep too small" on `sd`, the node between the `fb` and `xd` devices of the fb half's evaluate stack, which carried only its junctions. Every series node of the evaluate stacks and of the first output gates now carries its 0.5 fF of local wire, as the other 5 µm nets do.

## Testbench stopped on 1 ps edge pairs

The first `pfd` testbench repeated its edges every 20 ns with PULSE sources and measured the second edge pair. At 22 ns ngspice cut its time step to 2.5e-24 s next to the 1 ps edge pair and stopped, with PULSE and with PWL sources alike, because at that time the step falls below double-precision resolution. The measured edges were moved to 2 ns, and the later edges only test `clr`.

## Control-block comparisons read as redirection

In the first testbench runs `<` and `>` inside `let` and `if` were taken as file redirection, so the overlap and `gain_ok` lines failed. The decks now use `lt`, `gt` and `eq`, and form maxima and minima with `abs`.

## Reset overlap of 295 ps

The first PFD built its reset as two NAND stages after the output inverters, and the keeper was a long-channel inverter on the buffered node. The `pfd` testbench at tt measured 295 ps of overlap against the 150 ps target. The reset was moved to a NOR of the evaluate nodes, the keeper became one weak pfet, and the first inverter and the reset pull-down were widened, which gave 136 ps at tt.

## Wrong sign at 1 ps

With the pump switch gates on the outputs, the up pulse came out 6.8 ps narrower than the dn pulse at zero skew, so a 1 ps late `fb` gave a net dn pulse. The two gate types load their drivers differently on the rising and the falling edge. Each output now also carries a gate of the other type, so up and dn see the same load. The remaining offset came from the reset NOR, where `yu` drove the top pfet of the stack and `yd` the bottom one. Two parallel stacks in opposite order removed it. With the present output stages `up` is still 1 to 2 ps wider than `dn` at zero skew, so a 1 ps early `fb` still gives a net up pulse and `pulse_1ps_dn_ps` reads −0.87 to −1.40 ps.

## Held current at the loop code

The first `pfd_cp` testbench held the pump at the loop code 38, where Icp·R is about 1.3 V and `vprop` cannot settle. The held current is now read at the trim's hold code 4 from operating points, and the slopes use it scaled by 38/4. Each `op` starts a new plot, so the results are carried in control variables with `set`. The first event after the operating point also read 0.5 to 1 fC more than its neighbours at ±2 ps, so an unmeasured event on time now comes first.

## Pump figures lost between operating points

In the `cp` testbench every `op` starts a new plot, and vectors made with `let` in the previous plot could no longer be read, so the results came out empty. Results are now kept in control variables with `set`.

## Up current 2.4% low

At code 40 the first pump gave 97.5 µA up and 99.9 µA dn at `vprop` = `vcm` (tt), and 3.6% mismatch at code 63 and +0.3 V. The pfet array runs at about 0.85 V source-drain against 1.1 V on its diode. The pfet diode was narrowed from 4 to 3.9 µm per unit, which moved the worst case to 1.9% at tt and 3.5% at ss_hot. The pump notes record the later sizes.

## Pump code range too small at the slow corner

With R = 5 kΩ the lock run's gain trim at tt asked for pump code 57 of 63 to reach α = 0.2 (transconductor at 179 µS), and the slow corner, whose ring and transconductor gains are both lower, would have needed more than 63. The filter resistor was doubled to 10 kΩ and Cr halved to 0.5 pF, which keeps R·Cr at 5 ns and Gm·R a ratio of the same poly, and brings the typical code near 30. Cr was later reduced to 0.32 pF, so that the ripple pole with the transconductor's input stays under 5 ns (see the pump notes).

## Reset overlap at ss_hot with the former output stages

The former PFD's reset overlap was 175 ps at ss_hot. A wider hold stage and 1.5 µm reset pull-downs brought it to 144 ps. Faster reset loops (2.5 µm NOR pfets, or 2 µm pull-downs with 2.5 µm pull-ups on `yu` and `yd`) left no pulse on the late side at 1 ns of skew, because the evaluate node was reset before it had fallen through the next inverter's threshold. In the present PFD the flip-flops reset only after both evaluate nodes have fallen, so the late side always starts its pulse, but the NAND variant in the attempts table shows that its first output gate still needs most of the reset width to swing.
