# Behavioural stand-ins

The settling run of the two-run lock check replaces the ring oscillator and the dividers with behavioural subcircuits, each fitted at the run's corner. The files in `benches/behavioural/` keep the port lists of `spice/vco.spice`, `spice/fbdiv.spice`, `spice/postdiv.spice` and `spice/outbuf.spice`, so `spice/ophid.spice` takes them unchanged. The bias, PFD, pump, transconductor, converter (with its ring-clocked counter) and DAC stay transistors, as do the kit buffers of the bench.

None of the stand-ins uses an XSPICE element. There is therefore no default 1 ns gate delay to override, no `adc_bridge` that adds up to one time step of jitter to an edge, and no `.ic`, which KLU refuses.

## Ring

The ring stand-in is an analog phase integrator. Its tail input is the transistor ring's own tail diode (`XMT`), mirror (`XMM`), fixed-current resistor (`XRF`) and nMOS diode (`XMNB`), with the same sizes and wire loads, so the DAC and the transconductor see the same `tail` node. A zero-volt source senses the current that leaves `tail`, and a quartic in that current gives the frequency. Beyond the fitted span the quartic is continued along its end tangents, so a large proportional kick cannot fold the frequency back.

The frequency is integrated into phase, in cycles, on a 1 nF node (`ophid_ring_phase`). `clk` is

clk = vdd · ½ (1 + tanh(k · sin 2πφ)), k = 2.197 / (2π · t_edge · f)

which crosses `vdd/2` exactly at each whole and half cycle and has the fitted 10 to 90% edge time `t_edge` at any frequency. Trapezoidal integration of a phase that grows linearly is exact, so the frequency does not depend on the time step.

With `en` low the phase stops and `clk` is held low. The operating point holds the phase at three quarters of a cycle, so the first rising edge comes a quarter cycle after the ring starts. At any band code other than the fitted one the ring runs at 50 MHz, so a run at the wrong band cannot lock.

## Feedback divider

The divider stand-in computes `fb` from the ring's phase, which the ring places on the global nodes `ophid_ring_phase` and `ophid_ring_freq`. It therefore works only behind the stand-in ring, and its `clk` port is not read. N is read from `n0..n4` as a binary number, which is what the transistor divider does for N = 12 to 24.

While `sync` is high the divider tracks the ring's phase with a 1 ps time constant and holds `fb` high. When `sync` falls the phase is held. The first whole cycle after it is `clk` edge 1, and `fb` rises on edge N + `beh_fbdiv_latency` and every N edges after that. Each rise is delayed from its `clk` edge by `beh_fbdiv_delay`, applied as a phase offset of delay · f. `fb` falls two ring cycles after each rise, and its edges take `beh_fbdiv_edge` from 10 to 90%.

## Output divider and buffer

The output divider makes `dclk` from the ring's phase divided by 1, 2, 4 or 8, as `sel0` and `sel1` select, gated by `oe`. Its edges fall on rising ring edges, but after a select change the choice of edge is arbitrary. The output buffer copies `dclk` to `clk_out`. Its load current comes from the ideal source and not from `vdd`, so a run with these stand-ins gives no output power.

## Parameters

`benches/behavioural_fit.py` writes the parameters as `.param` lines, with the fitted table as comments above them. The values below are from the fits at tt and ss_hot (N = 24, schematic). Band 2 at ss_hot was picked by hand for this fit, and the loop bench's trim was not run for it.

| Parameter | Meaning | tt | ss_hot |
|---|---|---|---|
| `beh_vco_band` | Band code of the fit | 6 | 2 |
| `beh_vco_i0` | Centre of the fitted tail current span (A) | 160.8e-6 | 135.3e-6 |
| `beh_vco_is` | Half of the span (A) | 73.6e-6 | 63.1e-6 |
| `beh_vco_c0`..`beh_vco_c4` | Quartic in (I − i0)/is (Hz) | 1160.1e6, 186.3e6, −17.6e6, 0.51e6, 0.49e6 | 1170.0e6, 128.4e6, −4.1e6, −15.4e6, 10.4e6 |
| `beh_vco_edge` | 10 to 90% edge time of `clk` (s) | 99.9e-12 | 123.0e-12 |
| `beh_fbdiv_latency` | Cycles beyond N from `sync` falling to the first `fb` rise | 1 | 1 |
| `beh_fbdiv_delay` | `clk` to `fb` delay (s) | 88.6e-12 | 117.6e-12 |
| `beh_fbdiv_edge` | 10 to 90% edge time of `fb` (s) | 73.2e-12 | 88.8e-12 |

## Fitting

The fit runs inside the environment of a sign-off command bench (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_VDD`, `SIGNOFF_CORNER`, `SIGNOFF_DIR`), at the band that the loop bench's trim chose:

    python3 benches/behavioural_fit.py fit --band B --n 24 [--params FILE]

The ring is measured inside the whole transistor PLL with the loop held open (`sync`, `pfd_clr` and `t2d_clr` high), so it carries its real clock load and tail chain. The DAC word takes the codes 256, 640, 1024, 1408 and 1791, which span the guard window, each in its own transient from the operating point, at the lock run's step of 50 points a cycle at N · 50 MHz but at most 16.7 ps. `ring_en` rises at 0.5 ns. From 8 ns on, the frequency is taken over six periods and the tail current is averaged over the same periods. Each transient ends after 8 ns plus seven periods of a ring at 0.6 · N · 50 MHz (17.7 ns at N = 24, 22.6 ns at N = 16 and 27.4 ns at N = 12), because a band spans about ±20% over the guard window, so its code 256 can run at two thirds of the loop's frequency. The quartic passes through the five points, and its slope must stay positive over the whole span. A table of more points gets a least-squares quartic, which must meet every point within 0.05%.

Next, the fitted ring stand-in clocks the transistor `fbdiv` at N · 50 MHz, with `sync` through two inverters falling halfway between two `clk` edges and 8 fF on `fb`, at 5 ps steps. The first `fb` rise gives the latency and the delay, and the next two must be N cycles apart. The whole fit took 140 s of CPU at tt on a lightly loaded machine, and up to 216 s in later runs while other simulations shared it.

The parameter file goes to `$SIGNOFF_DIR/standin_params.spice` unless `--params` names another. The script has two more commands, which read that file and take the band from it. Each command exits with status 2 on any failed run, measure or limit.

| Command | Runs | Prints |
|---|---|---|
| `fit` | the ring and divider fits above, 140 to 220 s of CPU | `fit_misfit_pct`, `ring_edge_ps`, `fb_latency_cycles`, `fb_delay_ps` |
| `compare` | both rings in the whole PLL at nine codes, both dividers behind one ring at N and 12, 6 to 8 minutes | `ring_error_pct` (limit 0.2), `fb_error_ps` (limit 2) |
| `cost --steps 50,25` | the whole PLL on transistors at 50 points a cycle, then with the stand-ins at each listed step, about 6 minutes | `cpu_per_cycle_transistor`, `cpu_per_cycle_standin_S`, `edge_move_ps_S` (S points a cycle), `edge_offset_ps` |

## Using the stand-ins in a deck

A deck must include, in this order:

1. the corner header,
2. the parameter file,
3. the corner's netlist without `vco`, `fbdiv`, `postdiv` and `outbuf`,
4. `benches/behavioural/vco.spice`, `fbdiv.spice`, `postdiv.spice` and `outbuf.spice`,
5. `spice/ophid.spice`.

`standin_includes(corner, folder, params)` in `benches/behavioural_fit.py` writes the reduced netlist into the folder and returns the include lines for items 2 to 4. Only one stand-in ring may be placed in a deck, because its phase is on global nodes.

## Side-by-side results

All figures are from the schematic at N = 24, with the parameters above, at tt (band 6) unless a table names ss_hot (band 2). The sign-off configuration has no bench for the fit yet, so the runs used a corner header and a cell netlist assembled the way a command bench receives them at tt and ss_hot. They were run on a machine shared with other simulations, so the CPU times can vary by about a third from run to run. The point and iteration counts do not.

### Ring

Runs `ring_transistor` and `ring_standin` of `behavioural_fit.py compare` put each ring in the whole PLL with the loop open, at nine DAC codes. The codes 448, 832, 1216 and 1600 lie between the fitted points. Each figure is taken over six periods from 8 ns after the ring starts.

| DAC code | Tail current (µA) | Transistors (MHz) | Stand-in (MHz) | Error (%) |
|---|---|---|---|---|
| 256 | 87.24 | 956.23 | 956.21 | −0.002 |
| 448 | 105.66 | 1010.30 | 1010.48 | +0.018 |
| 640 | 124.07 | 1062.63 | 1062.63 | −0.001 |
| 832 | 142.48 | 1112.39 | 1112.54 | +0.014 |
| 1024 | 160.88 | 1160.27 | 1160.29 | +0.002 |
| 1216 | 179.29 | 1205.90 | 1205.80 | −0.008 |
| 1408 | 197.69 | 1249.13 | 1249.15 | +0.002 |
| 1600 | 216.08 | 1290.47 | 1290.49 | +0.002 |
| 1791 | 234.38 | 1329.79 | 1329.78 | −0.000 |

The largest error is 0.018%, against a limit of 0.2%. The tail currents agree to 0.01 µA at every code.

### Feedback divider

Runs `fbdiv_compare_24` and `fbdiv_compare_12` clock the transistor divider and the stand-in side by side from one stand-in ring. Band 6 cannot reach 600 MHz, so N = 12 runs at the band's low end.

| N | Ring (MHz) | fb rise 1 (ns) | fb rise 2 (ns) | fb rise 3 (ns) | Largest difference (ps) |
|---|---|---|---|---|---|
| 24 | 1200 | 26.10742 | 46.08989 | 66.07230 | 0.16 |
| 12 | 956 | 20.21967 | 32.76893 | 45.31818 | 0.14 |

The rise times are those of the transistor divider. The limit is 2 ps.

### Ring and divider at ss_hot

The same `compare` run at ss_hot gives the errors below. The largest lies at code 448, in the knee at the low end of band 2.

| DAC code | 256 | 448 | 640 | 832 | 1024 | 1216 | 1408 | 1600 | 1791 |
|---|---|---|---|---|---|---|---|---|---|
| Tail current (µA) | 72.26 | 88.03 | 103.81 | 119.59 | 135.37 | 151.14 | 166.91 | 182.68 | 198.36 |
| Transistors (MHz) | 1063.31 | 1080.18 | 1107.41 | 1138.33 | 1170.11 | 1201.44 | 1232.02 | 1261.09 | 1289.23 |
| Error (%) | +0.001 | +0.097 | −0.014 | −0.026 | −0.001 | +0.029 | −0.001 | −0.012 | +0.001 |

The `fb` rises of the two dividers agree within 0.20 ps at N = 24 (1200 MHz) and N = 12 (1063 MHz, the band's low end).

### Run time

Run `behavioural_fit.py cost --steps 50,25` builds the whole PLL with the logic outputs as sources (the DAC bits, `ring_en`, `sync`, `pfd_clr`, `t2d_clr`, `hold_up` and `hold_dn` through kit buffers, the reference through a kit buffer) at DAC code 1196 and pump code 24. `sync`, `pfd_clr` and `t2d_clr` fall 0.2 ns after the reference edge at 10 ns, so the proportional path acts and the integral path stays open. The run lasts 90 ns, which is 4.5 reference cycles and holds three `fb` edges and three conversions. The CPU time is the transient's own, divided by 4.5.

| Run | tmax (ps) | CPU a reference cycle (s) | Time points | Newton iterations | `fb` rises (ns) | `up` falls (ns) | Counts |
|---|---|---|---|---|---|---|---|
| Transistors | 16.7 | 30.2 | 5561 | 23978 | 30.74815, 50.61557, 70.47825 | 31.14423, 51.01116, 70.87351 | 3, 2, 2 |
| Stand-ins | 16.7 | 22.0 | 5474 | 22163 | 30.82714, 50.68892, 70.55563 | 31.21465, 51.07701, 70.94334 | 3, 3, 2 |
| Stand-ins | 33.3 | 18.8 | 3104 | 19015 | 30.83389, 50.69618, 70.56125 | 31.23005, 51.09061, 70.95156 | 3, 3, 2 |

The load average of the machine rose past 11 during this run. An earlier run of the same deck, with the stand-ins fitted as a cubic to the same table and a lighter load, took 29.9 s a reference cycle on transistors and 15.2 s with the stand-ins at 16.7 ps, with 23978 and 22540 iterations. At the same step the stand-ins therefore save between a quarter and a half of the CPU time. The iterations hardly change, so the saving is in the cost of an iteration. About 290 transistors of the ring, the dividers and the buffer are gone.

The first `fb` edge of the stand-ins comes 79 ps after that of the transistors, because the transistor ring runs fast for its first nanoseconds and reaches the release at another phase. The next two `fb` periods agree within 5.6 ps over 20 ns (0.03%), and the second count differs by one step as a result of the different first error.

A step of 33.3 ps (25 points a cycle) moves the edges by up to 22 ps against the 16.7 ps run, so the PFD, pump and converter, which stay transistors, hold the step at 50 points a cycle. The iterations a point rise from 4.0 to 6.1 there. An earlier cost run with the first (tail-chain) fit also tried 12 and 6 points a cycle. It took 2.4 and 2.8 times the iterations of the 50-point run and moved the edges by 20 and 52 ps.

## Design failures

### Fit in a separate tail chain missed by 1.3%

The first fit measured the ring in a tail chain of its own (bias, idle pump, transconductor, DAC and ring with 30 fF on `clk`) from 3 to 10 ns after the ring started. It gave 1169.2 MHz at 160.9 µA, and the stand-in matched that chain within 0.032% over the guard window. In the whole PLL the first `fb` edge of the stand-ins then came 337 ps before that of the transistors, and the next `fb` period was 197 ps (1%) shorter. The ring runs up to 5% fast for the first 5 ns after it starts, and from 8 ns on it holds 1160 MHz at the same current in the whole PLL. The fit now runs in the whole PLL with the loop open and measures from 8 ns.

### Cubic missed the knee at ss_hot

The fit at ss_hot in band 2 gave 1063.3, 1107.4, 1170.1, 1232.0 and 1289.2 MHz at 72.3 to 198.4 µA. The steps rise from 44 to 63 MHz and fall back to 57 MHz, and a cubic missed one point by 0.114%. The fit is now a quartic through the five points.

### DAC code steps in one transient

Stepping the DAC word through the codes in one transient read 155.1 µA at code 1024 and 185.5 µA at code 1408, against 160.9 and 197.7 µA from the operating point, because each step disturbs the DAC's filtered gate line for much longer than a run lasts. Each code now gets its own transient from the operating point.

### Phase integrator started at 10^12 cycles

The first stand-in ring set its operating point with a 1 TΩ leak from the phase node to a 0.75 V source, and gated the integrating current with `u(time)`. ngspice gives `u(0)` as 0.5, so the operating point put the phase at 6·10^11 cycles, and the leak then took about half of the integrating current. The ring ran at 657 MHz instead of 1200 MHz. The current is now switched on by `time > 0`.

### Operating point fell back on source stepping

With the weak leak, the phase node had 1 pS to its reference at the operating point. Both kinds of gmin stepping failed on the whole-PLL deck, source stepping succeeded after a singular matrix at `vprop`, and one kit resistor in the converter printed a range error on the way. The operating point now holds the phase through 1 S, and the divider's held node tracks the phase whatever `sync` is, so the operating point converges without stepping.

### Ring run too short at N = 16

At N = 16 with a 2 ns step (loop bench, tt, schematic) the trim kept band 13, which runs 636 to 811 MHz at codes 256 to 1024. Each fit transient lasted a fixed 16 ns and timed six periods from the first rise after 8 ns, which takes up to 19 ns at 636 MHz, so the measure at code 256 failed and the bench stopped. Each ring run now lasts 8 ns plus seven periods at 0.6 · N · 50 MHz. The same bench at N = 16 then kept band 14 (618 to 923 MHz over the guard window) and fitted it, as it did band 22 (467 to 711 MHz) at N = 12.

## Limits

- The stand-in ring has neither the start-up transient of the transistor ring nor the lag of its bias node behind a change of tail current. That lag has not been measured.
- The transistor ring still creeps up by about 0.1% from 8 to 57 ns at a fixed code, which the fit does not follow.
- The ring's frequency does not follow the supply, and the stand-ins add no jitter.
- The fit holds at one band and one corner. A run at another band needs a new fit.
- `sync` is not meant to rise again during a run. The transistor divider's response to that is not modelled.
