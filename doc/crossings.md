# Crossed corners

The sign-off judges every block at tt, ss_hot (ss, 1.71 V, 125 °C, passives high) and ff_cold (ff, 1.89 V, −40 °C, passives low). The runs below cross those conditions. They run each block's own testbench once, outside CI, at four more corners:

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `ss_cold` | ss | 1.71 V | −40 °C | typical |
| `ff_hot` | ff | 1.71 V | 125 °C | typical |
| `ss_passives_low` | ss | 1.71 V | 125 °C | low |
| `ff_passives_high` | ff | 1.89 V | −40 °C | high |

The corners are defined in `signoff/crossings/crossings.toml`, which includes the whole PLL's configuration. `make crossings` runs `benches/crossings.py`, which calls `signoff sim --samples 0` for every block testbench at every crossed corner, two runs at a time, and writes `build/crossings/summary.txt`. The vco testbench simulates the ring's extraction there, as in the sign-off, and the other blocks are schematics.

## Results

The table gives each row's figure from the run on commit 9b14167 (`make crossings`, 40 runs, schematic with the extracted ring). The limits are the rows' own, as in `signoff/ophid.toml`.

| Bench | Row | ss_cold | ff_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| bias | `bias_drift` | 1.502 % | 1.006 % | 0.6791 % | 1.624 % |
| pfd | `pfd_reset` ¹ | 125.6 ps | 118.3 ps | 146.2 ps | 82.01 ps |
| pfd | `pfd_hold` ¹ | 1 | 1 | 1 | 1 |
| cp | `pump_mismatch` | 1.299 % | 3.663 % | 3.98 % | 1.825 % |
| cp | `ripple_pole` | 3.244 ns | 3.72 ns | 2.749 ns | 4.261 ns |
| gm | `gm_settle` | 0.9403 us | 0.7663 us | 0.7633 us | 0.8729 us |
| gm | `gm_linearity` | 98.13 % (missed) | 2.755 % | 34.03 % (missed) | 0.3779 % |
| gm | `gm_tail_ring` | 28.25 nA | 31.23 nA | 28.62 nA | 30.99 nA |
| idac | `dac_monotonic` | 1 | 1 | 1 | 1 |
| vco | `ring_drift` | 5.429 % | 9.128 % | 8.366 % | 1.126 % |
| vco | `ring_top` | 1769 MHz | 1852 MHz | 1502 MHz | 2509 MHz |
| vco | `ring_bottom` | 301.5 MHz | 341.7 MHz | 368.3 MHz | 297.1 MHz |
| t2d | `t2d_monotonic` | 1 | 1 | 1 | 1 |
| t2d | `t2d_done` | 13.9 ns | 11.92 ns | 12.34 ns | 12.02 ns |
| t2d | `t2d_ovr` | 1 | 1 | 1 | 1 |
| t2d | `t2d_lost_fb` | 0 | 0 | 0 | 0 |
| t2d | `t2d_sign` | 1 | 1 | 1 | 1 |
| fbdiv | `fbdiv_fmax` | 1 | 1 | 1 | 1 |
| postdiv | `postdiv_runt` | 392.2 ps (missed) | 406.6 ps | 411.6 ps | 414.3 ps |
| outbuf | `outbuf_rise` | 78.8 ps | 67.38 ps | 81.17 ps | 52.81 ps |
| outbuf | `outbuf_fall` | 57.58 ps | 57.78 ps | 71.89 ps | 42.67 ps |

¹ After the PFD's hold pull-ups were widened: `signoff sim signoff/crossings/crossings.toml pfd --corner C --samples 0` at each crossed corner, on commit fc4a53f at ss_cold and on commit 0699c1e (the same circuit) at the others, schematic. At ss_cold the same command on commit d9e8088, before the change, read 126.5 ps and 0, as in the run above.

Three rows miss. Each is listed in `signoff/pending` under a key of its own.

## PFD hold at ss_cold

The hold used to miss at ss_cold. The held `up` read 0.54 V and the held `dn` 0.64 V against 90% of vdd (`pfd` testbench, ss_cold, commit d9e8088), and both minima fell on the first point of the check window, 1 ns after the hold's edge. The held output was not overridden but late. The minimum set device on `pu` and `pd` also charges a node of the pull-down stack, and at ss and −40 °C it took 1.06 ns to bring the held output to 90% of vdd. The set devices are now 1 µm wide, which brings it to 0.65 ns, and the row is met (footnote ¹). The PFD notes give the details.

## Transconductor linearity at ss_cold and ss_passives_low

`gm_linearity` reads 98.1% at ss_cold and 34.0% at ss_passives_low, against 10% (runs on commit d9e8088 with the command of footnote ¹ and the `gm` bench, the same figures as the table). The input on the `vprop` side needs 0.618 V of Vgs at ss_cold, so with `vprop` 0.3 V below `vcm` its source would have to sit below vss. Gm there falls to 2.95 µS against 158.1 µS at zero. At ss_passives_low the input's source stops at 17 mV, and the feedback sink under it works deep in triode with the larger current that the low Rg gives. In lock `vprop` moves by a few millivolts, so the loop itself sees only the small-signal gain, but the trim's held pump moves `vprop` by about ±0.13 V, and there the gain is lower than near zero. Wider or shorter input devices do not lower Vgs enough, and a lower-threshold input costs the tail noise or Gm, so the circuit is unchanged (see the transconductor notes).

## Output divider runt at ss_cold

`postdiv_runt` reads 392.2 ps at ss_cold against 400 ps, an 8 ps miss of the shortest output pulse at the top rate.
