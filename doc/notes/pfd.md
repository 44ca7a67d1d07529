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

## Pump charge steep near zero skew

In lock the PFD sits near zero skew, where `up` and `dn` are both pulses of the reset overlap. The `pfd_cp` testbench drives the PFD from `ref` and `fb` through `sky130_fd_sc_hd__buf_4` cells, and the PFD drives the pump at code 38 on the bias block, with the transconductor, the DAC at mid-code and the stopped ring behind it as in `cp_t2d`. The converter is held in its clear with its clock stopped and loads `up` and `dn`. One event comes every 50 ns, with the skew stepped through −1000, −150, −50, −20, 0, +20, +50, +150 and +1000 ps (positive: `fb` late). The charge of an event is the area of `vprop` − `vcm` over its 50 ns window, less the level of the window's last 5 ns, divided by a replica of the filter resistor. This is the pump charge that the loop model's kick runs record.

| Figure | Meaning | Aim of a fix |
|---|---|---|
| `pfd_cp.kick_gain` | slope of the charge between −50 and +50 ps, over the mean of its slopes from 150 ps to 1 ns on both sides | 0.8 to 1.25 |
| `pfd_cp.kick_gain_20` | the same with the slope between −20 and +20 ps | none |
| `pfd_cp.kick_offset_ps` | skew at which the charge crosses zero, interpolated | none |
| `pfd_cp.slope_near_fc_ns`, `slope_20_fc_ns`, `slope_far_up_fc_ns`, `slope_far_dn_fc_ns` | the slopes themselves | none |

The testbench is not in the sign-off yet. It and a row `pump_kick_linear` on `kick_gain` come with the fix that they guard. The figures here were made with `signoff sim` under a `[[bench]]` entry named `pfd_cp` for `benches/pfd_cp.sp` in a scratch copy of the configuration. The committed PFD and pump miss the aim at every corner (schematic, 10 ps time step limit). A run at tt with a 5 ps limit read a gain of 2.183 and an offset of 40.5 ps, so the step does not change the figures.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `kick_gain` | 2.18 | 2.36 | 2.13 |
| `kick_gain_20` | 1.80 | 2.02 | 2.02 |
| `kick_offset_ps` | 40.6 | 44.1 | 36.7 |
| `slope_near_fc_ns` | 251.6 | 240.9 | 273.5 |
| `slope_far_up_fc_ns` | 113.6 | 101.0 | 123.3 |
| `slope_far_dn_fc_ns` | 116.9 | 103.5 | 133.4 |

The waveforms of a scratch run at tt show the cause. At zero skew `au` is a triangular pulse of about 150 ps that peaks at 1.54 V. The and-or-invert stage restores it, so `u1` falls to the rail and `up` reaches 1.5 V. The pass gate that makes `u2` (0.5/0.75 µm) lifts `u2` to only 1.16 V, so `upb` falls to only 0.78 V (0.84 V with a lighter load) and the up switch into `vprop` barely turns on. The pfet switches need their gate well below `nup` − |Vt|, and `nup` rests at 1.21 V. `dnb` reaches 0.27 V and `dn` 1.73 V, so the dn side conducts. The charge of the late side's pulse therefore grows far faster than Icp with its width, and at zero skew the dn side wins, which gives the offset of about 40 ps.

The following scratch variants were run with the same testbench at 10 ps and 30 ns between events, and none was kept.

| Variant | tt gain, offset | ss_hot gain, offset | ff_cold gain, offset |
|---|---|---|---|
| committed | 2.18, 40.6 ps | | |
| output inverters 6/3 µm, and-or-invert stage 8/4 µm, pass gate 1.5/2 µm, dn balancing gates 6 µm | 1.80, −6.5 ps, no charge from −20 to +20 ps | | |
| an inverter in the pump for each switch gate (2/2 µm on the up side, 4/1 µm on the dn side), PFD unchanged | 2.83, −3.2 ps | 4.03, 0.2 ps | 2.55, 0.5 ps |
| the same pump, PFD output inverters 6/3 µm and pass gate 1/1.5 µm | 2.91, 20.0 ps | 2.19, 20.1 ps | |
| the same pump, PFD pass gate 1.5/2 µm alone | 3.29, 10.3 ps | 3.58, 22.5 ps | |

Stronger stages after `au` load it, and its short pulse then does not form at all, which gives a dead zone. Inverters in the pump for the switch gates remove the offset, because both switches of a side now see a full-swing gate, but the upb path still does not switch the up side's dump off at the reset width, so the charge is even steeper near zero. A fix must give `u2` and `d2` a full swing at the reset width without loading `au`, `ad` or the evaluate nodes, because the reset overlap is 144 ps at ss_hot against its 150 ps limit. Two further directions were tried in a second set of scratch runs, described next: deriving both gates of a side in the pump from `up` or `dn` alone, and a faster chain from `yu` and `yd` with the reset loop retimed.

### Switch gates from `up` and `dn` alone

In these variants each side of the pump makes both of its switch gates from `up` or `dn` alone, one and two inverters after it. The up switch into `vprop` and the dn dump switch take the first inverter, the up dump switch and the dn switch out of `vprop` the second, so `upb` and `dnb` leave the pump. Every switch gate then swings from rail to rail at zero skew (the `vprop` switch gate of the up side falls to 0.07 V at tt, against 0.78 V on `upb` before). The gain hardly changed, as the table shows. Each figure comes from the deck that `signoff sim` generated for `pfd_cp` at that corner, rerun by hand with the variant's cells (schematic, 10 ps, committed PFD unless stated).

| Variant (first/second inverter, up side then dn side, µm) | tt gain, offset | ss_hot gain, offset |
|---|---|---|
| 4/2 and 4/2 on both sides | 2.16, 51.4 ps | |
| 2/2 and 2/2 on the up side, 4/1 and 4/1 on the dn side, so that each `vprop` switch closes before its dump opens | 2.49, 25.2 ps | |
| 3/1.5 and 6/3 on the up side, 3/1.5 and 3/1.5 on the dn side | 2.00, 70.0 ps | |
| 4/2 and 4/2, with the reworked PFD below | 1.22, 66.8 ps | 1.32, 82.8 ps |
| 6/3 and 6/3 on both sides, with the reworked PFD | | 1.32, 79.0 ps |
| 3/1.5 and 6/3 on the up side, 3/1.5 and 3/1.5 on the dn side, with the reworked PFD | | 1.40, 103.0 ps |
| 3/1.5 and 6/3 on both sides, with the reworked PFD | | 1.40, 109.9 ps |

The pump was not the main cause. The widths of `up` and `dn` at half supply in the first of these runs are already nonlinear in the skew. The late side's pulse is widest at zero skew (115 ps on `dn` at tt, 86 ps at +50 ps), and its peak varies with the skew (1.45 V at +50 ps, 1.29 V at +1 ns). The net width alone gives a gain of 1.6 at tt.

### The PFD's own output widths

A scratch deck with nine PFD copies at the nine skews of `pfd_cp`, each driven from `ref` and `fb` through `sky130_fd_sc_hd__buf_4` cells and loaded like the pump inverters above and the converter's input, gives the slope of the net width (`up` − `dn` at half supply) within ±50 ps over its slope from 150 ps to 1 ns in 47 s a corner. With the committed PFD it reads 1.78 at tt.

Although one `rst` edge ends both pulses, the early side's pulse ends later than the late side's. Timing each node of that deck at 1 ns of skew (third row of the table below, tt) showed the two ends parting stage by stage: 2 ps at the evaluate nodes, 9 ps at `au` and `ad`, 19 ps at `u1` and `d1` and 20 ps at the outputs. The late side's nodes have not settled when `rst` arrives, so each of its stages switches back early. Moving the static hold pfet of the and-or-invert stage to vdd, so that the node between its series pfets no longer keeps the pulse's charge, cut the 19 ps at `u1` and `d1` to 14 ps. Every change that lets the late side settle within the reset width made the pulse wider, and every change that shortened the reset loop brought the nonlinearity back.

| PFD variant (scratch, schematic) | Corner | Net-width gain | Width at zero skew |
|---|---|---|---|
| committed | tt | 1.78 | 104 ps |
| evaluate devices 2 µm, `au` inverter 4/2 µm | tt | 1.19 | 185 ps |
| the same, reset NOR 2.5 µm, reset pull-downs 2 µm, `yu` pull-ups 2.5 µm, output inverters 6/3 µm, balancing gates on `up` and `dn` removed | tt | 1.30 | 139 ps |
| the same, the and-or-invert stage's hold pfet moved to vdd | tt | 1.25 | 144 ps |
| the same, and-or-invert stage 8/4 µm | tt | 1.23 | 131 ps |
| the same, `upb` and `dnb` made by 1/0.5 µm inverters from `up` and `dn`, pass gates, their hold drivers and the other balancing gates removed | tt | 1.13 | 143 ps |
| the same, reset pull-downs 3 µm, `yu` pull-ups 4 µm | tt | 1.16 | 121 ps |
| | ss_hot | 1.22 | 151 ps |
| | ff_cold | 1.11 | 100 ps |
| the same, evaluate devices 3 µm, `yu` pull-ups 5 µm (the reworked PFD of the first table) | ss_hot | 1.18 | 153 ps |
| the same, reset NOR 3.5 µm | ss_hot | 1.26 | 139 ps |

The width at zero skew in this deck is the overlap of the two outputs at half supply, which `pfd.reset_ps` bounds, but with other drivers and loads than the `pfd` testbench, which was not run on any of these variants. The only variant with a net-width gain under 1.2 at ss_hot is 153 ps wide there. Together with the pump, the reworked PFD read 1.22 at tt and 1.32 at ss_hot, which misses the 1.25 limit, and the offset grew to 67 to 83 ps. The cause of the larger offset was not isolated. Note that on the dn side the dump opens one stage before the switch out of `vprop` closes, and on the up side the dump closes one stage after the switch into `vprop` opens, so both edges that leave a source floating favour dn. None of these variants was kept, and the committed PFD and pump are unchanged.

These runs suggest that a fix must let the late side's nodes settle within the reset overlap, so every stage from the evaluate node to the switch gate must switch in well under a third of 150 ps at ss_hot. With four stages between the evaluate node and the switch gate (`au`, `u1`, `up` and the pump's inverter) that was not reached. A shorter chain was not tried, for example making `upb` and `dnb` with and-or-invert stages in parallel with `u1` and `d1` again and driving the switches of matching polarity from them, so that fewer stages lie between the evaluate node and each switch gate.
