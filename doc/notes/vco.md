# Ring oscillator (vco)

The ring has three current-starved inverters, each with its own pMOS and nMOS starver. Current from the tail pin flows through a diode-connected lvt pMOS (30 µm, L = 0.7 µm). Half of it is mirrored into an nMOS diode, and a 32 kΩ poly resistor from `vdd` adds a fixed 30 µA to the same node. That sum, multiplied by six, sets the starving current of every stage. The fixed part keeps the ring lightly starved, so a band spans about ±20% over the tail range.

Stage 1 is the stop switch. With `en` low its nMOS starver is cut off at the source and a small pMOS holds `n1` high, so `n2` stays low and `clk` stays low. Stages 2 and 3 carry an always-on copy of the switch to keep the stages matched. When `en` rises, the first full-swing `clk` edge follows in about 1 ns from any state. The restorer is a two-inverter buffer on `n2`, and `n1` and `n3` carry dummy first stages to balance the load.

Each ring node has a binary MIM bank of 1, 2, 4, 8 and 16 units (1.4 µm square, about 6 fF each). Every capacitor returns to `vss` through an nMOS switch whose width scales with it (0.5 µm a unit), so Ron·C stays near 10 ps. A higher band code adds capacitance and lowers the frequency.

## Ports

| Port | Direction | Function |
|---|---|---|
| `tail` | in | Diode-connected pMOS drain. The gm and idac blocks sink 75 to 275 µA from it |
| `band0`..`band4` | in | Bank code, `band0` is the LSB, full-swing levels |
| `en` | in | High runs the ring, low stops it with `clk` low |
| `clk` | out | Full-swing ring clock, drives about 30 fF |
| `vdd`, `vss` | supply | 1.8 V ±5% |

## Results

Schematic simulations with wire-load estimates, testbench `vco` (`signoff sim signoff/ophid.toml vco --corner CORNER`, about 40 s of CPU a corner). Band 6 holds 1.2 GHz at 175 µA at tt and is the mid band at every corner. The drift runs keep the corner's process and supply.

| Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|
| `f_mid_mhz`, band 6 at 175 µA | 1200 | 965 | 1544 | 1200 at tt |
| `f_lo_mhz`, band 6 at 75 µA | 930 | 755 | 1207 | |
| `f_hi_mhz`, band 6 at 275 µA | 1415 | 1121 | 1850 | f_hi/f_lo ≈ 1.5 |
| `kvco_mhz_per_ua` at 175 µA | 2.43 | 1.82 | 3.33 | |
| `s_mid` (d ln f / d ln I) | 0.35 | 0.33 | 0.38 | ≤ 0.5 |
| `f_top_mhz`, band 0 at 275 µA | 2005 | 1606 | 2567 | ≥ 1500 at ss_hot |
| `f_bottom_mhz`, band 31 at 75 µA | 347 | 264 | 478 | ≤ 500 at ff_cold |
| `power_mw`, band 6 at 175 µA | 2.23 | 1.86 | 2.83 | about 4 at tt |
| `startup_ns` | 0.93 | 1.14 | 0.73 | a few ns |
| `drift_pct`, −40 to 125 °C | 3.8 | 3.1 | 5.7 | ≤ 12 |

The power includes the 175 µA of tail current that flows through the tail diode. The tail node sits at 0.89 to 1.11 V at tt, 0.81 to 1.08 V at ss_hot and 0.99 to 1.19 V at ff_cold.

A scratch sweep of the same circuit and load at tt gives every band monotonic in the tail current, with f(275 µA)/f(75 µA) from 1.18 (band 0) through 1.52 (band 6) to 1.77 (band 31). Adjacent bands are 3.8 to 7.5% apart at 175 µA. You should count on the measured gain for the loop design and never on these schematic numbers, because the extracted ring runs at 0.45 to 0.8 of the schematic.

## Known limits

The top bands tune weakly. Codes 0 to 3 run close to the speed of the unstarved ring, so they span 1.18 to 1.35 over the tail range instead of 1.5. The high bands tune more strongly (1.77 at band 31, s about 0.47 between 175 and 275 µA). With the sizing before the last change, band 0 at ff_cold ran faster at 75 µA than at 175 µA, and the final sizing has not been swept per band at ff_cold and ss_hot. The loop reaches bands 0 to 3 only at ss_hot near 1.2 GHz, so the band search should prefer the higher code where two bands fit.

The fixed current comes from a poly resistor to `vdd`, so the frequency follows the supply. This pushing has not been simulated yet.

## Design failures

### Weak tuning from the first sizing

The first cut had 1 mA starvers, a 180 µA fixed current and a fixed MIM of 55 fF on each node. The `sweep` scratch run gave only 1070 to 1173 MHz at band 0 over the tail range. The ring was limited by its inverters and by the supply headroom, not by its starvers. Removing the fixed MIM, moving the stop switch under the starver and cutting the fixed current to 30 µA restored the tuning.

### Temperature drift of 49%

With regular `pfet_01v8` devices in the inverters, band 8 at 175 µA ran from 1124 MHz at −40 °C to 1672 MHz at 125 °C. The high threshold of the regular pMOS left it, not the starver, setting the rising edge at cold. lvt pMOS devices (L = 0.35 µm) cut the drift to under 2% at tt.

### Reduced swing at ff_cold and low tail current

With 120 µm pMOS starvers at L = 0.5 µm, the ring at ff_cold and 75 µA swung only between 0.63 and 1.46 V, `clk` did not reach full swing and band 4 ran faster at 75 µA than at 175 µA. The large drain capacitance of the starvers acted as a local reservoir, so the ring nodes charge-shared instead of being starved. Starvers at L = 0.35 µm and half the width brought back full swing and monotonic tuning for band 4 and above.

### Frequency creeps for microseconds after the ring starts

At a fixed tail current the ring keeps speeding up, log-linearly in its running time, for microseconds after it starts. In a scratch run of the tail chain at ss_hot with 193.6 µA held (schematic), it went from 1198.7 to 1207.7 MHz over 1.55 µs. In scratch runs of the whole PLL with the loop open (schematic) it rose 0.52% (ss_hot, band 3, code 1732), 0.27% (tt, band 6, code 1191) and 0.094% (ff_cold, band 13, code 1101) from 20 to 390 ns after the start, and the loop model's creep run (model bench block run, schematic) gives 0.088 to 0.192% per e-fold of running time. A step of the tail current, by contrast, is followed within 1.2 to 1.7 ns with no slow tail. Band 31, where every bank unit is connected, does not creep. Band 0, where every bottom plate floats behind an off switch, rises 0.73% in 550 ns.

The off plates of n1 and n3 cause it. Each cycle drives them about 0.3 V below ground, their switch's drain junction conducts and charges them, and nothing pulls them back but leakage, so their mean level at ss_hot rises from 0.24 to 0.38 V between 20 and 390 ns, and the load they add falls slowly. In the CI sign-off run on commit e04a9b5 (loop bench, schematic) the ten cycles on transistors alone that the lock check starts in lock drift from +22 to −175 ps at ss_hot, and in the runs of the same form at ss_hot on commit 3a43d4f the step on transistors alone overshot to −390 ps where the stand-in ring without creep overshot to −28 ps.

Three holders were tried in scratch runs of the whole PLL (schematic, loop open, 400 ns each).

| Holder of each off plate | Result |
|---|---|
| Minimum pMOS from `vdd`, on while the band bit is off | the plate is tied to `vdd`, n1 swings only 0.35 to 1.40 V and the ring runs at 1770 MHz instead of 1198 MHz (ring alone, ss_hot, band 3) |
| Always-off lvt pMOS leaking from `vdd` | the ring runs 1.6% faster and still drifts −0.21% over 400 ns, and the n2 plates reach 2.26 V, which forward-biases the holder's drain junction |
| Minimum pMOS from the plate to its own ring node, on while the band bit is off | the plate follows its node inside the rails, no junction conducts, and the creep from 20 to 390 ns falls to +0.006% (ss_hot), +0.008% (tt) and −0.003% (ff_cold) |

The third holder is now in the ring. It removes the creep, but the ring runs 0.7 to 5% slower (about 2.4% at the lock codes), and it holds each off plate at its own ring node rather than near `vdd` as the architecture's section on range and drift asks, because a plate held at `vdd` clamps the node's swing. The vco bench with the holder (schematic, `signoff sim` at each corner on the commit that adds it) reads `ring_top` 1914.0, 1540.9 and 2424.9 MHz and `ring_bottom` 344.9, 262.3 and 474.9 MHz at tt, ss_hot and ff_cold, inside their rows. The band plan, stand-in fits, presets and the model's creep term are all made again at each corner by the loop and model benches, so none of them needed a change.
