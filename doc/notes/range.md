# Range testbench

The `range` testbench (`benches/range.sp`) judges the output range, the band overlap and the drift budget on the drawn ring. It runs the ring's extraction in its real tail chain: the bias block (which also feeds `ifix`), an idle pump whose buffer gives `vcm`, the transconductor at `vprop` = `vcm` and the tail DAC. The ring's clock drives the feedback divider, the converter and the output divider, and the output buffer drives 50 fF. Each case is one transient from the operating point, with the ring enabled at 0.5 ns, and the frequency is timed over four periods after the third rise, at 50 steps a period of an estimate taken from the bands already run.

| Cases | Settings | Figures |
|---|---|---|
| 0 to 63 | every band at DAC codes 1791 and 256 (the guard window) | `overlap_pct`, `r_min`, `step_max_pct`, `top_mhz`, `bottom_mhz` |
| 64 | band 0 at code 1791, output divider at 1, timed at `clk_out` | `out_high_mhz` |
| 65 | band 31 at code 256, output divider at 8, timed at `clk_out` | `out_low_mhz` |
| 66 to 71 | bands 0, 15 and 31 at codes 0 and 2047 | `room_low_pct`, `room_high_pct` |
| 72 to 83 | bands 0, 15 and 31 at code 1024, at 1.71 and 1.89 V, then at −40 and 125 °C | `drift_supply_pct`, `drift_temp_pct`, `push_mhz_per_v` |

An output case reads 0 when `clk_out` swings less than 80% of the supply over its timed periods, so a buffer that cannot pass the clock fails its row. The overlap of bands k and k + 1 is the top of band k + 1 less the bottom of band k, as a share of the narrower band. The room is the share by which the frequency can move from a guard edge to the DAC's clamp. The margins `drift_margin_low_pct` and `drift_margin_high_pct` are the smallest room less the sum of the supply and temperature drift at the same band, and the project's rows `drift_room_low` and `drift_room_high` hold them at zero or more.

The supply cases run before the temperature cases, so that no case needs the corner's own temperature back. The feedback divider is held in `sync` and the converter in `clr`, so both load `clk` as in the chip while their inner nodes stay still. The transconductor's gate-filter bypass is on, which leaves its DC current unchanged.

## Design failures

### Operating point lost at −40 °C

The first version left the transconductor's gate filter in circuit. At tt and −40 °C the DC operating point failed (gmin and source stepping), ngspice fell back on a transient operating point, and the filter had not settled by its end, so the transconductor's standing current was missing and the tail carried 81 µA instead of 166 µA at code 1024 (scratch run, tt, schematic). With the bypass on, the operating point converges at every case.

### Time-out on the extraction

On the extraction at tt the first version ran past the 30 minutes that a deck may take by default, on a machine with twice as many simulations as cores. Its converter's window and ratio bits were set, its divider counted, and at ff_cold the operating point failed on a singular node inside the converter, so every case began with a transient operating point. Holding the divider in `sync` and the converter in `clr` with every bit low, and running on KLU, brought a case at ff_cold to about 25 s on the same loaded machine. The bench may now take 60 minutes.

### Hung in a transient operating point at code 0

In the CI run on commit d2cf24a the tt run reached case 66 (band 0 at DAC code 0), where gmin and source stepping failed on a singular node of the idle converter (`xt.rstp`) and ngspice fell back on a transient operating point that had not ended 20 minutes later. Every node of the bench now has 1 TΩ to ground (`rshunt`), which carries under 2 pA and gives the converter's dynamic nodes a DC path. The operating points of cases 66 and 67 at tt then converge at the first gmin stepping and each case takes seconds (scratch run of those two cases, tt, extracted ring). The whole bench has not run with it at any corner.

### Output case at 2.6 GHz at ff_cold

The output case runs band 0 at code 1791 through the output divider (÷1) and buffer into 50 fF. At ff_cold that is 2567 MHz. In the CI try on commit 5e1073d the output passed only every other edge and `out_high_mhz` read 1295.6 MHz, while the CI run on commit d2cf24a had read 2583.9 MHz in the same case. The output path therefore sits at its limit near 2.6 GHz, far above the 1.2 GHz that the PLL asks of it. The row holds, but its figure at ff_cold is half the ring's frequency. The fix is an output case at 1200 MHz at every corner, by the band and code that give it, and it is not made yet.
