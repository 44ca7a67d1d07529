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

### Bias noise and the stacked bias

The ring keeps the first cut's bias devices. A stacked bias, described below, was drawn and run through a whole CI try, and it was taken out again for the reason given in the design failure "Stacked bias too slow for the trim's counts". It is the first recorded attempt at the ring bias's line of the jitter budget.

The gates of `ifix` and `pbias` are shared by all 60 starvers of each polarity, so the noise of the bias devices moves the whole ring at once and reaches the output as frequency noise, unlike the noise of a single starver, which the ring averages. The bias devices are therefore built for area. The nMOS diode is eight parallel stacks of eight starver units in series (6.29/0.3 µm each), which has the W/L of one unit at 64 times its area. Its copy into the pMOS bias is built the same way, and the pMOS diode is two stacks of two units (5.7/0.7 µm). Stacks of units rather than one long device keep the diode's threshold and temperature behaviour close to the starvers', so the mirror ratio holds over the corners. The units are 6.29 µm wide instead of 5 µm, because eight short units in series carry about a fifth less current than one unit of the same W/L at the same gate voltage, and the pMOS units are 5.7 µm wide for the same reason. The tail diode and its half copy run at twice the length and twice the width of the first cut, which quarters their flicker.

The starving-current noise testbench (`benches/starve_noise.sp`, `signoff sim signoff/ophid.toml starve_noise --corner CORNER`, about 6 s of CPU a corner) runs the tail chain of the tail-noise testbench (bias, DAC at mid-code, idle pump, transconductor) with the ring enabled in band 0 and its nodes held by sources. With `n1` at 0.9 V, `n2` at 0 V and `n3` at vdd only the nMOS path of stage 1 conducts, and with `n3` at 0 V only its pMOS path, so the current of the `n1` source is one stage's nMOS or pMOS starving current. A 1 µA nudge of `ifix` and of `pbias` gives the starvers' transconductance, and `.noise` of each gate then gives the part of the starving current that moves every stage alike. The row `starve_noise` is the worse of the two paths from 0.1 to 10 MHz, as s²·Si/I² with s = 0.5. The bench also prints the noise of the whole stage current (`starve_stage_dbhz`), which adds the stage's own starver and inverter. Those belong to the ring's devices, whose noise the ring averages over its stages.

| Figure (dB/Hz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `starve_noise_dbhz`, first cut, extracted ring | −130.8 | −131.7 | −130.4 |
| `starve_noise_dbhz`, first cut, schematic | −130.8 | −131.6 | −130.2 |
| `starve_noise_dbhz`, stacked bias, schematic | −144.5 | −143.9 | −144.7 |
| nMOS path at 1 MHz, first cut, schematic | −138.8 | −139.3 | −138.5 |
| nMOS path at 1 MHz, stacked bias, schematic | −148.3 | −146.9 | −149.4 |
| pMOS path at 1 MHz, first cut, schematic | −140.1 | −142.3 | −138.4 |
| pMOS path at 1 MHz, stacked bias, schematic | −150.6 | −151.2 | −149.9 |
| nMOS path at 10 MHz, stacked bias, schematic | −151.9 | −150.5 | −153.1 |

The first-cut rows are the bench run on commit d9e8088, once on the extraction of its drawn ring and once on its schematic (scratch configurations). The stacked rows are the bench on commit 7508da0 on the schematic, because the drawn ring still has the first cut's bias devices. Every figure is worst at 0.1 MHz, and the row is missed at every corner.

Each device's share at 0.1 MHz at tt, from a scratch `.noise` of the same deck that keeps the per-device vectors (schematic, gate-driven part, dB/Hz as s²·Si/I²):

| Source | nMOS path, first cut | nMOS path, stacked | pMOS path, first cut | pMOS path, stacked |
|---|---|---|---|---|
| nMOS diode (`XMNB`) | −131.0 | −150.1 | −135.2 | −153.3 |
| copy into `pbias` (`XMNP`) | | | −135.1 | −153.2 |
| pMOS diode (`XMPB`) | | | −154.9 | −159.8 |
| tail half copy (`XMM`) | −153.3 | −157.1 | −157.5 | −160.3 |
| tail diode (`XMT`) | −156.9 | −160.3 | −161.1 | −163.6 |
| bias block, mostly its core's nMOS diode | −146.9 | −147.2 | −151.1 | −150.4 |
| transconductor | −158.7 | −159.0 | −162.9 | −162.2 |
| DAC | −167.4 | −167.7 | −171.7 | −170.9 |
| total | −130.8 | −144.5 | −132.0 | −146.4 |
| stage 1's own devices, not in the row | −143.9 | −143.8 | −165.5 | −165.4 |

The ring's bias devices together fall by 18.0 dB in the nMOS path (−131.0 to −149.0) and 17.1 dB in the pMOS path (−132.1 to −149.2). At 10 MHz they fall by only 9 dB (−146.8 to −155.9 in the nMOS path), because area lowers their flicker but not their thermal noise, whose relative size is set by the diode's current and gm/I. The bias block's core now sets the row at 0.1 MHz. It reaches the ring through the unfiltered 30 µA of `ib_ring`, while the DAC's share of it is filtered.

The model bench's jitter estimate was run on a scratch configuration with the stacked bias devices in the first cut's extraction (see the stand-in below), with one worker (`signoff sim --samples 0 ... model --corner C`, commit 7508da0). The bias line of the estimate (`rj_fixed_ps`) holds the ring's bias devices and the bias block's two `ib_ring` outputs.

| Figure (ps rms, 10 kHz to 25 MHz) | tt, first cut | tt, stacked | ff_cold, first cut | ff_cold, stacked |
|---|---|---|---|---|
| `rj_ps` | 26.33 | 8.80 | 35.72 | 10.04 |
| `rj_fixed_ps` | 25.35 | 5.04 | 34.67 | 5.92 |
| `rj_tail_ps` | 6.22 | 6.40 | 7.62 | 7.11 |
| `rj_ring_ps` | 3.11 | 2.98 | 3.45 | 3.37 |

The first-cut columns are those of the jitter notes. The bias line falls by 14 dB at tt and 15 dB at ff_cold but stays over its 4 ps budget line, and the total now meets the 15 ps row in the estimate at both corners. What remains is spread over 0.1 to 10 MHz, where the diodes' thermal noise is as large as their flicker, so more area helps little: 10 by 10 stacks gained under 2 dB of flicker at 100 kHz (scratch .noise, schematic) and slowed the step by another 0.7 to 1 ns. A lower relative noise needs more current in the diodes, that is a smaller mirror ratio, which changes the ring's current plan and is not made here. ss_hot was not run.

The stacked bias lowers the ring's current slightly, and the tail node sits about 30 mV lower. The vco testbench on the schematic (`signoff sim --schematic`, scratch configurations of commits d9e8088 and 7508da0) gives:

| Figure | tt first cut | tt stacked | ss_hot first cut | ss_hot stacked | ff_cold first cut | ff_cold stacked |
|---|---|---|---|---|---|---|
| `f_mid_mhz` | 1868.0 | 1839.9 | 1594.8 | 1590.3 | 2535.0 | 2471.0 |
| `f_top_mhz` | 3047.9 | 3034.8 | 2291.9 | 2292.4 | 4145.6 | 4116.1 |
| `f_bottom_mhz` | 380.4 | 369.8 | 293.8 | 288.4 | 524.4 | 501.7 |
| `s_mid` | 0.198 | 0.206 | 0.110 | 0.116 | 0.189 | 0.192 |
| `drift_pct` | 2.77 | 2.19 | 7.29 | 8.63 | 7.62 | 6.05 |
| `push_pct` | 16.3 | 15.7 | 31.2 | 31.3 | 12.5 | 11.7 |
| `power_mw` | 4.00 | 3.94 | 3.21 | 3.20 | 5.34 | 5.20 |
| `vtail_lo_v`, 75 µA | 1.112 | 1.079 | 1.076 | 1.048 | 1.190 | 1.153 |
| `vtail_hi_v`, 275 µA | 0.886 | 0.861 | 0.813 | 0.794 | 0.992 | 0.960 |

The ring testbench on the stacked schematic (`signoff sim signoff/vco.toml ring --corner CORNER` on a scratch copy without the layout, commit 6c58e10) is compared below with the first cut's schematic columns of the Results table. On the schematic the top bands hardly tune, so `overlap_pct` is negative and swings widely for small changes of `r_min`, as it did before. The rows are judged on the extraction.

| Figure | tt first cut | tt stacked | ss_hot first cut | ss_hot stacked | ff_cold first cut | ff_cold stacked |
|---|---|---|---|---|---|---|
| `top_mhz` | 2994.8 | 2998.1 | 2247.1 | 2254.7 | 4128.0 | 4137.4 |
| `bottom_mhz` | 405.7 | 393.2 | 295.4 | 288.5 | 601.9 | 575.0 |
| `overlap_pct` | −73.1 | −73.6 | −213.8 | −904.6 | −17.5 | −436.9 |
| `r_min` | 1.052 | 1.053 | 0.974 | 0.989 | 1.065 | 1.016 |
| `tail_hi_ua` | 237.0 | 236.9 | 202.8 | 202.8 | 279.7 | 279.6 |

The rows themselves are judged on the extraction, which still holds the first cut's bias devices. As a stand-in until the layout is redrawn, the ring testbench was run on that extraction with its bias devices (`XMNB`, `XMNP`, `XMPB`, `XMT`, `XMM`) replaced by the stacked ones and the wiring of every other net kept (scratch configuration, extraction of commit d9e8088 with the devices of 6c58e10). It lacks the wiring of the new arrays, which loads only the bias nodes.

| Figure | first cut, extracted | stacked devices in the first cut's extraction |
|---|---|---|
| `top_mhz`, ss_hot (row ≥ 1200) | 1421.6 | 1419.6 |
| `bottom_mhz`, ss_hot | 256.6 | 251.1 |
| `overlap_pct`, ss_hot (row ≥ 10) | 48.2 | 51.1 |
| `r_min`, ss_hot | 1.175 | 1.187 |
| `top_mhz`, tt | 1893.0 | 1876.2 |
| `bottom_mhz`, tt | 354.9 | 344.7 |
| `overlap_pct`, tt | 59.3 | 60.3 |
| `r_min`, tt | 1.214 | 1.223 |
| `top_mhz`, ff_cold | 2556.4 | 2512.5 |
| `bottom_mhz`, ff_cold (row ≤ 600) | 504.1 | 483.8 |
| `overlap_pct`, ff_cold | 63.3 | 63.0 |
| `r_min`, ff_cold | 1.217 | 1.216 |

The rows hold at every corner with their margins nearly unchanged.

The mirror ratio is checked at a DC point of the same held chain: the stage-1 starving current over the current into `ifix` (scratch runs of the schematic, same tail code). The stacked bias keeps the ratio within 2.6% of the first cut's at every corner and temperature.

| Corner, temperature | nMOS ratio, first cut | stacked | change | pMOS ratio, first cut | stacked | change |
|---|---|---|---|---|---|---|
| tt, 27 °C | 11.747 | 11.774 | +0.23% | 14.528 | 14.439 | −0.61% |
| tt, −40 °C | 12.147 | 11.981 | −1.37% | 15.265 | 15.183 | −0.54% |
| tt, 125 °C | 11.402 | 11.698 | +2.60% | 13.559 | 13.493 | −0.49% |
| ss_hot | 11.162 | 11.393 | +2.07% | 12.586 | 12.574 | −0.09% |
| ff_cold | 13.238 | 13.099 | −1.05% | 16.147 | 15.919 | −1.41% |

The current into `ifix` itself is about 1% lower than before (111.9 against 113.1 µA at tt at mid-code), because the longer tail pair has less channel-length modulation, so its half copy carries closer to exactly half of the tail current.

The proportional path's speed is checked with a 20 µA step of the tail current in the same held chain (scratch transients of the schematic). The times are from the step to 50% and 90% of the change of the stage-1 starving current.

| Path, corner | t50 first cut (ns) | t50 stacked | t90 first cut | t90 stacked |
|---|---|---|---|---|
| nMOS, tt | 2.2 | 4.0 | 5.8 | 9.3 |
| nMOS, ss_hot | 2.6 | 4.9 | 6.6 | 11.4 |
| nMOS, ff_cold | 1.8 | 3.1 | 4.5 | 7.3 |
| pMOS, tt | 5.8 | 8.1 | 13.0 | 16.2 |
| pMOS, ss_hot | 7.2 | 10.1 | 16.0 | 19.8 |
| pMOS, ff_cold | 4.5 | 6.3 | 10.1 | 12.8 |

The 250 µm² of stacked nMOS gate on `ifix` adds about 2 ns to both paths. The pMOS path was already the slower one, because the `pbias` node carries the gates of 60 pMOS starvers. A step therefore reaches half of the starving current in 3 to 5 ns through the nMOS starvers and 6 to 10 ns through the pMOS starvers. The added 2 to 3 ns cost about 2° of phase at the loop's corner of about 2 MHz, and the proportional kick keeps its area.

## Known limits

The drift budget does not close in the top bands. Half a band step plus the fixed-code drift over temperature and over the whole supply range must fit inside what the clamped DAC reaches from a preset. At ss_hot band 0 needs 1.3% (half step) plus up to 16.3% (temperature) plus up to 15.2% (supply) against a reach of +7.8/−12.9%, and band 31 needs about 1% plus 6.6% plus 9.5% against +14.6/−24.6%. Band 15 misses by up to about 5 points, and band 0 by about 20. Within this topology and supply the terms pull against each other. A band that reaches 1.32 GHz at ss_hot after extraction needs 1.4 to 3.4 mA of starving current, and the top bands then tune weakly (r about 1.18 over the guard window at ss_hot) because the starvers' drain capacitance feeds part of each edge. Sizings that starve harder reached r = 1.27 to 1.29 in band 0 at ss_hot, but only 1.22 to 1.28 GHz with 15 fF of wiring on each node (scratch sweeps of the schematic).

The ring pushes with the supply. The fixed share no longer comes through a resistor from `vdd` and the starvers run at twice the minimum length, yet the ring's own current rises about 17% from 1.71 to 1.89 V with ideal tail and `ifix` sources (schematic, band 31, ss_hot). The extracted ring moves 8 to 14% in band 6 at 175 µA and up to 15% in band 0 over the supply range. A part calibrated at one end of the supply range can therefore pin its word at the other.

The off plates run above `vdd` at the top of each cycle. The holder keeps the switch's drain above `vss` (the lowest plate level is about 0.78 V at ss_hot), but the plate's mean settles near 1.5 V with the node's swing on top, so its peak lies well above `vdd` and the holder's own drain junction is forward biased near the top of each cycle.

The fixed share's noise reaches the ring directly, and the tail-noise row, which measures only the current into the `tail` pin, does not see it. The starving-current row does, and it is missed by 5.3 to 6.1 dB at 0.1 MHz, where the bias block's core flicker through `ib_ring` and the stacked nMOS diode set it (see Bias noise).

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

### The ring's bias noise set the jitter

The first cut biased all 60 starvers of each polarity from one 5/0.3 µm nMOS diode on `ifix`, a 5/0.3 µm copy and one 5/0.7 µm pMOS diode on `pbias`. The flicker of these devices moves every stage alike, and the starving current read −130.8 dB/Hz at 0.1 MHz at tt (starve_noise testbench, schematic, commit d9e8088), against −150 for the tail. The jitter estimate gave it 20 to 35 ps. With the nMOS diode and its copy as stacks of 64 starver units and the tail pair at twice the length and width, the row read −144.5 dB/Hz and the estimate's bias line fell from 25.35 to 5.04 ps at tt (see Bias noise), but that bias was taken out again (see "Stacked bias too slow for the trim's counts"), so the ring still has this fault.

### One long diode broke the mirror ratio

The first try built the diodes as single devices of the unit's W/L at six times its length (six fingers of 5/1.8 µm, and 5/4.2 µm for the pMOS). At the same tail code the nMOS starving current fell from 1328 to 699 µA at tt and the pMOS one rose by 10% (scratch .noise and DC runs, schematic), because a long device carries far more current than a short one of the same W/L at the same gate voltage. Trimming would have needed about half the width, and the ratio would still have followed the long device's threshold over temperature and corner. Stacks of the starvers' own unit need only 26% more width, and their ratio moves by 2.6% at most.

### A large pMOS diode slowed the pbias step

An 8 by 8 stack for the pMOS diode put another 275 µm² of gate on `pbias`, and the pMOS path's step took 9.7 ns to 50% at tt, against 8.0 ns with a 2 by 2 stack and 5.8 ns in the first cut (scratch transients, schematic, both with the nMOS stacks and the long tail pair). The pMOS diode's flicker was already 20 dB under that of the nMOS copy in the first cut (−154.9 against −135.1 dB/Hz at 0.1 MHz at tt), so the 2 by 2 stack is kept.

### A filter on ib_ring is too slow for the cold lock

At 0.1 MHz the largest remaining share is the flicker of the bias block's core, which reaches `ifix` through `ib_ring`. A 1 MΩ xhigh-poly resistor with a 3.4 pF MOS capacitor on the gates of the two `ib_ring` outputs cut it by only 1.7 dB at 0.1 MHz (scratch .noise, schematic), because the corner lay near 0.15 MHz. A corner low enough to help at 0.1 MHz would settle in tens of µs, against the 2 µs that the cold-lock budget gives bias and gate filters, so the filter was not kept.

### The bench lost the ring's nodes on the old drawing

Run on `signoff/ophid.toml` with the stacked schematic and the first cut's layout, the starving-current bench read 0 µA and gave no value. The extraction names the ring's inner nets after the schematic only when the two match, and otherwise after their position (`net_n46_845_11_865`), so `xv.n1` and `xv.pbias` were new, unconnected nodes. Until the layout is redrawn, the bench runs with `--schematic`. The model bench's jitter estimate uses `xvco.n1` and `xvco.pbias` in the same way.

### Slow benches

The ring bench first took about 20 s a run with the default solver, and the vco bench grew to 21 min of CPU a corner on the extraction once it carried the tail chain's drift runs. KLU cut the ring bench to about 7 s a run. The dividers and the converter on `clk` are held still, because running them cost 40% more CPU and moved no band by 0.1%. The vco bench now stops each transient four periods after three rises, and the tail chain's drift over temperature and supply is left to the range bench.

### Stacked bias too slow for the trim's counts

With the stacked bias in the drawn ring, the CI try on commit 2108e36 (a clean clone, `CI=true bash .ci/run`, extracted ring) stopped the loop bench at ss_hot in the trim: the two Kdac counts at the lower code read 378.0 and 379.5 in 16 cycles, which differ by more than one count and by more than 1/8 of their distance from the upper count, so the calibration would count again. At tt and ff_cold the trim's preset left the transistor ring 0.90% and 0.75% fast at the model's settled code, so the run from lock started 52 and 29 codes away from the counted word. The stacked diodes and the longer tail pair add about 1 pF on `tail` and 2 pF on `ifix`, and the tail step's t90 at ss_hot grows from 6.6 to 11.4 ns in the nMOS path and from 16.0 to 19.8 ns in the pMOS path, while the trim counts 12 ns after each DAC step. A scratch run of the loop bench at ss_hot with the stacked bias and the trim's wait after each DAC step at 36 ns instead of 12 ns (sources of commit 17b8f60, one corner, `OPHID_LOCK_JOBS=2`, extracted ring) passed the A, B, B, A check (the two lower counts 1178.85 and 1179.50 MHz) and read a lock figure of 19.4 ps, a static error of +8.9 ps, a spur of −61.8 dBc and a model error of 5.3%, but its preset still left the ring 0.44% fast at the settled code. tt and ff_cold were not run with the longer wait, and it adds about 120 ns to each trim, so it was not kept. The ring was returned to the first cut's bias. A bias that fits the noise line must also settle inside the trim's wait, for example a smaller tail pair with the stacked diodes, or a trim that waits longer after each step at the cost of the loop bench's CPU.
