# Logic flow (flow)

The loop logic (`rtl/ophid_logic.sv`, top `ophid_logic`) goes through the stock OpenROAD flow scripts on sky130hd, from synthesis to the final report, by `benches/flow_bench.py`. The design's settings are in `flow/config.mk`, its constraints in `flow/constraint.sdc` and its global routing layers in `flow/fastroute.tcl`. The flow itself (`$FLOW_HOME`, `/opt/orfs/flow`) is used as installed. The run folder is `build/flow`, which the bench empties first, so that no result of an earlier run is reused.

You run it with `make flow`. It is not yet a bench of the sign-off's configuration, because its hour on one core was not shown to fit beside the rest of the sign-off inside CI's 120 minutes, so its three rows stay on `signoff/pending` with the figures below. The bench prints each stage as the flow starts it, and at the end these figures:

| Figure | Source in the flow's own reports | Row |
|---|---|---|
| `setup_slack_ns` | `finish__timing__setup__ws` of `logs/.../6_report.json`, worst over both corners | `setup_slack` |
| `hold_slack_ns` | `finish__timing__hold__ws` of the same file | `hold_slack` |
| `violations` | violations listed in `reports/.../5_route_drc.rpt`, plus the net and pin violations of the router's last `check_antennas`, plus the max slew, capacitance and fanout violation counts of `reports/.../6_finish.rpt` | `route_violations` |

A missing report, a missing section or a metric that is not a number stops the bench with exit code 2 and no figures. The bench also checks that the final report read Liberty for both corners.

## Settings

| Setting | Value | Reason |
|---|---|---|
| Platform | `sky130hd` | the kit's high-density cells |
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL uses a package and sized casts |
| `CORNERS` | `slow fast` | the flow repairs and reports both corners in one session |
| `SLOW_LIB_FILES` | `sky130_fd_sc_hd__ss_100C_1v60.lib` | the kit's slow corner; its 1.60 V lies below the 1.71 V of ss_hot, so it is pessimistic |
| `FAST_LIB_FILES` | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | the kit's fast corner, above the 1.89 V of ff_cold |
| Derate | 5% early and late on cells and nets | in the SDC, as the specification asks |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold repair aims past zero, so that routing does not take the slack below it |
| `ADDER_MAP_FILE` | empty | Yosys' own prefix adders instead of a ripple of the kit's `fa` cells |
| `ABC_CLOCK_PERIOD_IN_PS` | 10000 | synthesis maps to the typical Liberty, about twice as fast as the slow one |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40%, 0.50 | 55% and 0.70 left global routing congested |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | keeps half of met1 and 30% of met2 free of global routes |
| `NUM_CORES` | 1 | one thread in every OpenROAD step |

The flow's `make lvs` fails as installed, so it is left out. The KLayout DRC of the flow (`make drc`) is not run by the bench either. The final report extracts the routed parasitics once, with the platform's OpenRCX rules, and times both Liberty corners on them.

## Constraints

The logic has one clock, `ref` on port `clk`, with a period of 20 ns (50 MHz). The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Every port delay counts from the edge at the port, because the converter and the other analog blocks take `ref` straight from the pin and not from the logic's clock tree.

| Ports | Input or output delay, max and min | Driver or load |
|---|---|---|
| `cnt`, `sign`, `ovr` | 15 ns (0.75 Tref), 2 ns | `inv_1` |
| `rst_n`, `psel`, `penable`, `pwrite`, `paddr`, `pwdata` | 10 ns, 0 | `buf_2` |
| `prdata`, `pready`, `pslverr` | 10 ns, 0 | 20 fF |
| codes, controls, `locked`, `lol`, `word` | 10 ns, 0 | 20 fF |

The converter latches its result by 0.75 Tref (the `t2d_done` row holds its latest trip to 15 ns) and clears the count about 2 ns after the next edge of `ref`, which gives the two input delays. The codes and controls must settle before the falling edge of `ref`, where the converter's window opens.

## Results

The flow bench run alone (`python3 benches/flow_bench.py`, routed netlist, slow and fast corners, 5% derate) gave these figures on one core, beside a full sign-off run that loaded the 8 cores with about 16 processes:

| Figure | Result | Limit |
|---|---|---|
| `setup_slack_ns` | 0.178 | ≥ 0 |
| `hold_slack_ns` | 0.143 | ≥ 0 |
| `violations` | 0 | 0 |

Every part of `violations` was 0: routing DRC, antenna nets and pins after 10 diodes, and max slew, capacitance and fanout. The logic has 10091 cells after synthesis and 10453 instances at the floorplan, on a die of 432 µm by 432 µm.

The run took 3489 s of wall time. Synthesis took 48 s, floorplan and placement 95 s, clock tree synthesis 24 s, global routing 397 s and detailed routing 2861 s, and the final report 30 s. That is far above the 20 minutes aimed at, see "Run time" below.

## Design failures

### Converter result too late for the filter

The first run missed setup by 14.0 ns at the slow corner after clock tree synthesis (stage 4_1_cts, 5% derate). The path ran from `cnt` through the magnitude, the step, the 21-bit sum, the clamp and the delta-sigma sum into `dac`, 19.8 ns after an input that arrives at 15 ns. Most of it was ripple carry in the kit's `fa` cells, 0.75 ns a bit. With Yosys' prefix adders (`ADDER_MAP_FILE` empty) the same RTL still missed by 8.6 ns. The filter now forms the word, the accumulator and the DAC code of all 16 results (sign and magnitude) from registered values, and the converter's result only selects one (see the logic notes). The same stage then gave +0.04 ns.

### Candidate sums through a ripple of fa cells

With the 16 results but the kit's `fa` ripple still mapped, the paths from `gear` through `d_step`, the sum, the clamp and the delta-sigma sum took more than the whole period, 3.6 ns short after clock tree synthesis. `ADDER_MAP_FILE` is now empty, so that Yosys maps every adder as a Brent-Kung prefix tree and ABC sizes it.

### Global routing congested at 55% utilization

With `CORE_UTILIZATION` 55 and `PLACE_DENSITY` 0.70 the global router ended with overflow on met1 to met3 (GRT-0116). The 16 results and their selection raise the routed wire per net from 23 µm (179 mm on 7658 nets, first filter) to 34 µm (376 mm on 11156 nets), so the logic is placed at 40% and 0.50.

### Thin setup margin in the slew window product

After global routing the worst setup path ran from `n` through the 32-bit product `n_active · word_per_count · 205` of the slew window into `near_locked`, 0.11 ns short on the router's estimated parasitics (stage 5_1_grt, slow corner). On the extracted parasitics of the final report the worst slack was +0.18 ns. Both factors change only at a calibration, so a registered product would cut this path without changing what the logic does in any sequence of the logic bench. It is not done yet.

### Run time

Pin access takes about 5 minutes of one core, and the flow ran it four times: at global routing, at detailed routing, and at each of the two reroutes that the antenna repair started (8 violations, then 1 net and 1 pin). The first detailed routing took 6064, 3113, 2876 and 391 violations through its first four iterations at about 5 minutes each before it reached 0. The 16 results of the filter and their selection raised the cell count from 7713 to 10091 and the routed wire from 179 mm to 376 mm, so the whole run took 58 minutes on a machine loaded with about 16 processes on 8 cores.
