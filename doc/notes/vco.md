# Ring oscillator (vco)

The ring has three current-starved inverters, each with its own pMOS and nMOS starver. Both starvers run at twice the minimum length of their device (lvt pMOS at L = 0.7 µm, nMOS at L = 0.3 µm) to keep flicker noise and supply pushing down. Current from the `tail` pin flows through a diode-connected lvt pMOS (30 µm, L = 0.7 µm), and half of it is mirrored into the nMOS diode on `ifix`. The bias block's `ib_ring` output brings a temperature-compensated 30 µA into the same node. The diode is one 5 µm unit and every starver is twenty, so the starving current of each stage is twenty times the sum, 1.4 to 3.4 mA over the guard window. The fixed share keeps the ring lightly starved, which holds the tuning gain s = d ln f / d ln I near mid-window under 0.5.

The starving current is high because the wiring of the ring nodes sets the top band. On the drawn ring each of `n1`, `n2` and `n3` carries about 24 fF of wiring besides its bank (see vco_layout.md), and a ring starved at 0.7 mA ran at only 0.56 of its schematic after extraction. At 20 units the top band keeps 0.62 to 0.63 of its schematic.

Stage 1 is the stop switch. With `en` low its nMOS starver is cut off at the source and a small pMOS holds `n1` high, so `n2` stays low and `clk` stays low. Stages 2 and 3 carry an always-on copy of the switch to keep the stages matched. When `en` rises, the first full-swing `clk` edge follows in about 1 ns. The restorer is a two-inverter buffer on `n2`, and `n1` and `n3` carry dummy first stages to balance the load.

Each ring node has a binary MIM bank of 1, 2, 4, 8 and 16 units (2.4 µm square, about 13 fF each). Every capacitor returns to `vss` through an nMOS switch of 0.5 µm a unit. A higher band code adds capacitance and lowers the frequency. The bottom plate of an off unit is held near `vdd` by a 0.42/1.5 µm pMOS whose gate is the band bit. The holder keeps the switch's drain above `vss` through the ring's swing, and it is weak enough that the plate floats at the ring's frequency.

## Ports

| Port | Direction | Function |
|---|---|---|
| `tail` | in | Diode-connected pMOS drain. The gm and idac blocks sink the tail current from it, 77 to 280 µA over the guard window and corners |
| `ifix` | in | Fixed share of the starving current, 30 µA from the bias block's `ib_ring` into the ring's nMOS diode |
| `band0`..`band4` | in | Bank code, `band0` is the LSB, full-swing levels |
| `en` | in | High runs the ring, low stops it with `clk` low |
| `clk` | out | Full-swing ring clock into the dividers and the converter |
| `vdd`, `vss` | supply | 1.8 V ±5% |

## Results

The drawn ring is what counts. The extraction slows the top band to 0.62 to 0.63 of its schematic and band 31 to 0.84 to 0.87, and without wiring the top bands are hardly starved, so the schematic's top bands tune weakly or not at all. Every band and row below is therefore judged on the extraction, and the schematic figures are given only to show the difference.

The ring bench (`benches/ring.sp`) runs every band at DAC codes 256 and 1791 through the tail chain (bias, idle pump, gm at vprop = vcm, DAC) with the dividers and the converter on `clk`, and it takes 8 to 12 min of CPU a corner. The extracted columns at tt and ss_hot are `signoff sim signoff/vco.toml ring` on the extraction of the final layout (holders at 1.5 µm). The ff_cold column is the same deck run by hand on a copy of the previous extraction with the holders set to 1.5 µm, which matches the final one within 0.2% at tt and ss_hot. The schematic columns are the `ring` bench added to a scratch copy of `signoff/ophid.toml` (`signoff sim ... ring --corner CORNER`).

| Figure | tt extracted | ss_hot extracted | ff_cold extracted | tt schematic | ss_hot schematic | ff_cold schematic | Row (extracted) |
|---|---|---|---|---|---|---|---|
| `top_mhz`, band 0 at code 1791 | 1893.0 | 1421.6 | 2556.4 | 2994.8 | 2247.1 | 4128.0 | ≥ 1200 |
| `bottom_mhz`, band 31 at code 256 | 354.9 | 256.6 | 504.1 | 405.7 | 295.4 | 601.9 | ≤ 600 |
| `overlap_pct`, smallest of adjacent bands | 59.3 | 48.2 | 63.3 | −73.1 | −213.8 | −17.5 | ≥ 10 |
| `r_min`, narrowest band's top/bottom | 1.214 | 1.175 | 1.217 | 1.052 | 0.974 | 1.065 | |
| `tail_lo_ua` at code 256 | 89.9 | 76.7 | 106.6 | 89.9 | 76.7 | 106.6 | |
| `tail_hi_ua` at code 1791 | 237.0 | 202.8 | 279.7 | 237.0 | 202.8 | 279.7 | |

The architecture's aims on the extraction are 1320 MHz for band 0 at code 1791 at ss_hot and 550 MHz for band 31 at code 256 at ff_cold, and both are met.

The vco bench (`benches/vco.sp`, `signoff sim signoff/ophid.toml vco --corner CORNER`, about 15 s of CPU a corner) drives the ring from an ideal tail current, with `ifix` from a bias block. Band 6 is the reference band. The extracted figures come from the same deck run by hand with that copy of the extraction in place of the schematic.

| Figure | tt extracted | ss_hot extracted | ff_cold extracted | tt schematic | ss_hot schematic | ff_cold schematic |
|---|---|---|---|---|---|---|
| `f_mid_mhz`, band 6 at 175 µA | 1256 | 1001 | 1625 | 1868 | 1595 | 2535 |
| `f_lo_mhz`, band 6 at 75 µA | 968 | 807 | 1242 | 1731 | 1628 | 2589 |
| `f_hi_mhz`, band 6 at 275 µA | 1427 | 1094 | 1897 | 2047 | 1680 | 2814 |
| `s_mid`, d ln f / d ln I at 175 µA | 0.31 | 0.23 | 0.35 | 0.20 | 0.11 | 0.19 |
| `f_top_mhz`, band 0 at 275 µA | 1961 | 1481 | 2570 | 3048 | 2292 | 4146 |
| `f_bottom_mhz`, band 31 at 75 µA | 333 | 255 | 441 | 380 | 294 | 524 |
| `power_mw`, band 6 at 175 µA | 3.81 | 3.00 | 4.97 | 4.00 | 3.21 | 5.34 |
| `startup_ns` | 0.84 | 1.06 | 0.67 | 0.70 | 0.87 | 0.53 |
| `drift_pct`, −40 to 125 °C | 6.3 | 2.6 | 8.6 | 2.8 | 7.3 | 7.6 |
| `push_mhz_per_v`, 1.71 to 1.89 V | 706 | 782 | 745 | 1694 | 2761 | 1756 |
| `push_pct` | 10.1 | 14.1 | 8.3 | 16.3 | 31.2 | 12.5 |

The power includes the tail current through the tail diode and the 30 µA of `ifix`. The tail node sits at 0.89 to 1.11 V at tt, 0.81 to 1.08 V at ss_hot and 0.99 to 1.19 V at ff_cold, as before.

### Drift at a fixed code

Scratch runs of the tail chain on the same copy of the extraction (30 fF on `clk`) give the frequency change at a fixed band and code over the supply range at the corner's temperature and over temperature at the corner's supply.

| Corner | Band, code | Frequency (MHz) | 1.71 to 1.89 V | −40 to 125 °C |
|---|---|---|---|---|
| ss_hot | 0, 256 | 1207 | +15.2% (1018 MHz/V) | 6.4% |
| ss_hot | 0, 1791 | 1418 | +13.2% (1036 MHz/V) | 16.3% |
| ss_hot | 15, 256 | 463 | +5.6% (143 MHz/V) | 1.6% |
| ss_hot | 15, 1791 | 630 | +12.1% (422 MHz/V) | 5.4% |
| ss_hot | 31, 256 | 257 | +3.8% (54 MHz/V) | 0.9% |
| ss_hot | 31, 1791 | 355 | +9.5% (188 MHz/V) | 6.6% |
| tt | 0, 256 | 1558 | +13.6% (1175 MHz/V) | 9.9% |
| tt | 0, 1791 | 1896 | +11.7% (1235 MHz/V) | 17.3% |
| tt | 15, 256 | 616 | +5.5% (189 MHz/V) | 2.7% |
| tt | 15, 1791 | 880 | +10.2% (499 MHz/V) | 9.0% |
| tt | 31, 256 | 355 | +4.2% (83 MHz/V) | 4.1% |
| tt | 31, 1791 | 517 | +8.7% (251 MHz/V) | 9.4% |
| ff_cold | 0, 256 | 2101 | +12.7% (1487 MHz/V) | 12.0% |
| ff_cold | 0, 1791 | 2570 | +10.4% (1483 MHz/V) | 18.3% |
| ff_cold | 15, 256 | 852 | +5.1% (241 MHz/V) | 5.1% |
| ff_cold | 15, 1791 | 1269 | +8.7% (614 MHz/V) | 11.6% |
| ff_cold | 31, 256 | 505 | +3.9% (110 MHz/V) | 6.4% |
| ff_cold | 31, 1791 | 768 | +7.6% (323 MHz/V) | 11.6% |

From mid-code the clamped DAC (codes 64 to 1983) reaches the following on the extraction of the 21:51 layout (holders at 2 µm, scratch runs of the tail chain). The first cut reached +6.9/−12.2% to +9.0/−15.3% in its top bands at ss_hot.

| Corner | Band 0 | Band 15 | Band 31 | Step from band 0 to band 1 at mid-code |
|---|---|---|---|---|
| tt | +10.4 / −14.8% | +17.0 / −26.4% | +18.2 / −27.2% | 3.3% |
| ss_hot | +7.8 / −12.9% | +13.6 / −24.0% | +14.6 / −24.6% | 2.5% |
| ff_cold | +11.9 / −13.9% | +20.0 / −28.3% | +21.5 / −29.3% | 3.2% |

### Start-up

Each transient below starts the ring from rest at code 1791 through the tail chain and runs 400 ns (schematic, scratch runs). The change is from the 20 to 40 ns window to the 380 to 400 ns window, and each run settles within 100 ns.

| Band, corner | Holders at 2 µm | Holders at 1.5 µm |
|---|---|---|
| 0, ss_hot | −0.29% | −0.043% |
| 15, ss_hot (to 200 ns) | −0.005% | +0.08% |
| 5, tt | −0.125% | +0.021% |
| 0, tt | | −0.014% |
| 0, ff_cold | | +0.009% |

## Known limits

The drift budget does not close in the top bands. Half a band step plus the fixed-code drift over temperature and over the whole supply range must fit inside what the clamped DAC reaches from a preset. At ss_hot band 0 needs 1.3% (half step) plus up to 16.3% (temperature) plus up to 15.2% (supply) against a reach of +7.8/−12.9%, and band 31 needs about 1% plus 6.6% plus 9.5% against +14.6/−24.6%. Band 15 misses by up to about 5 points, and band 0 by about 20. Within this topology and supply the terms pull against each other. A band that reaches 1.32 GHz at ss_hot after extraction needs 1.4 to 3.4 mA of starving current, and the top bands then tune weakly (r about 1.18 over the guard window at ss_hot) because the starvers' drain capacitance feeds part of each edge. Sizings that starve harder reached r = 1.27 to 1.29 in band 0 at ss_hot, but only 1.22 to 1.28 GHz with 15 fF of wiring on each node (scratch sweeps of the schematic).

The ring pushes with the supply. The fixed share no longer comes through a resistor from `vdd` and the starvers run at twice the minimum length, yet the ring's own current rises about 17% from 1.71 to 1.89 V with ideal tail and `ifix` sources (schematic, band 31, ss_hot). The extracted ring moves 8 to 14% in band 6 at 175 µA and up to 15% in band 0 over the supply range. A part calibrated at one end of the supply range can therefore pin its word at the other.

The off plates run above `vdd` at the top of each cycle. The holder keeps the switch's drain above `vss` (the lowest plate level is about 0.78 V at ss_hot), but the plate's mean settles near 1.5 V with the node's swing on top, so its peak lies well above `vdd` and the holder's own drain junction is forward biased near the top of each cycle.

The fixed share's noise reaches the ring directly. The tail noise bench covers only the tail current, so `ib_ring` is not in the tail-current noise row.

On the extraction `f_top_mhz` (band 0 at 275 µA) reads 1481 MHz at ss_hot, under the schematic aim of 1500 MHz. On the schematic `f_bottom_mhz` reads 524 MHz at ff_cold, over the aim of 500 MHz, and 441 MHz on the extraction. The guard-window rows of the drawn ring are met at every corner.

## Design failures

### Weak tuning from the first sizing

The first cut had 1 mA starvers, a 180 µA fixed current and a fixed MIM of 55 fF on each node. A scratch sweep gave only 1070 to 1173 MHz at band 0 over the tail range, because the inverters and the supply headroom limited the ring, not its starvers. Removing the fixed MIM, moving the stop switch under the starver and cutting the fixed current to 30 µA restored the tuning.

### Temperature drift of 49%

With regular `pfet_01v8` devices in the inverters, band 8 at 175 µA ran from 1124 MHz at −40 °C to 1672 MHz at 125 °C. The high threshold of the regular pMOS left it, not the starver, setting the rising edge at cold. lvt pMOS inverters cut the drift to under 2% at tt.

### Reduced swing at ff_cold and low tail current

With 120 µm pMOS starvers at L = 0.5 µm, the ring at ff_cold and 75 µA swung only between 0.63 and 1.46 V and band 4 ran faster at 75 µA than at 175 µA. The large drain capacitance of the starvers acted as a local reservoir, so the ring nodes charge-shared instead of being starved. Narrower starvers brought back full swing.

### Frequency crept for microseconds after a start

The off plates of the earlier ring floated behind their switches. Each cycle drove them about 0.3 V below ground, the switch's drain junction conducted, and only leakage pulled them back, so the ring sped up log-linearly for microseconds (0.088 to 0.192% per e-fold of running time in the loop model's creep run). Tying each off plate to its own ring node removed the creep but left the plate away from `vdd`. The plates are now held near `vdd` by a weak pMOS, and the next note covers its length.

### Plate holders too weak at L = 4 µm

The first holder of the present ring (0.42/4 µm) took about 200 ns to bring the off plates to their running level after a start. Meanwhile band 0 at code 1791 slowed from 1987 to 1953 MHz (−1.7%, ss_hot, schematic) and from 1318 to 1304 MHz on the extraction of the first candidate. The loop bench's model block run `creep` at tt (band 5, extraction of the same candidate) read −0.347% per e-fold of running time. Holders of 0.42/1.5 µm settle within 100 ns and move the ring by 0.08% at most (see Results). Shorter holders (L = 1 and 0.5 µm) creep +0.07 to +0.1% at band 0 and run band 0 6 to 13% faster than at 2 µm, because they pin the plates towards `vdd`.

### Port ifix left unconnected

When the fixed share moved from a poly resistor to the `ifix` port, the port was added to the subcircuit line but no device used it, so the bias block's current went nowhere and the ring ran on the tail's half alone. The nMOS diode node is now the port itself.

### Top band at 0.56 of the schematic after extraction

The first layout of the ring with 0.7 mA starvers (6:1 mirror) ran band 0 at the guard window's top at 833 MHz at ss_hot against 1499 MHz on the schematic (scratch run of the tail chain on the extraction). The devices alone gave 1445 MHz and the ring-node wiring alone 960 MHz, so about 30 fF of wiring on each node set the band. In the schematic the top bands are hardly starved, because the drain capacitance of the starvers feeds each edge, and any wiring turns them into starved bands with a much lower frequency. Raising the mirror to 20:1, the inverters to 24/12 µm and the stop switches to 24 µm put band 0 at 1346 MHz on the drawn ring, and the bank unit went from 1.4 to 2.4 µm to keep band 31 at the guard window's bottom under 550 MHz at ff_cold.

### Slow benches

The ring bench first took about 20 s a run with the default solver, and the vco bench grew to 21 min of CPU a corner on the extraction once it carried the tail chain's drift runs. KLU cut the ring bench to about 7 s a run. The dividers and the converter on `clk` are held still, because running them cost 40% more CPU and moved no band by 0.1%. The vco bench now stops each transient four periods after three rises, and the tail chain's drift over temperature and supply is left to the range bench.
