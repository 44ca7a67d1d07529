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
| pfd | `pfd_reset` | 126.5 ps | 118.7 ps | 146.9 ps | 82.46 ps |
| pfd | `pfd_hold` | 0 (missed) | 1 | 1 | 1 |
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

Four rows miss. Each is listed in `signoff/pending` under a key of its own, and none was mended here.

## PFD hold at ss_cold

During `hold_up` the held `up` output falls to 0.54 V, and during `hold_dn` the held `dn` falls to 0.64 V, against the row's 90% of vdd (`pfd` testbench, ss_cold). The holds keep one pump side on for the trim's Kprop count, so at slow and cold the count would read a smaller held current than the pump delivers. The hold acts through a minimum set device on `pu` and `pd` (see the PFD notes), which is too weak at ss and −40 °C against the reset chain that the other edges still start.

## Transconductor linearity at ss_cold and ss_passives_low

`gm_linearity` reads 98% at ss_cold and 34% at ss_passives_low, against 10%. The transconductor's own run at ss, −40 °C and 1.71 V gives 2.6 µS at vprop − vcm = −0.3 V, because the input on the `vprop` side runs out of headroom there. At ss_passives_low the low poly resistors add to it. In lock `vprop` moves by a few millivolts, so the loop itself sees only the small-signal gain, but the trim's held pump moves `vprop` by about ±0.13 V, and there the gain is lower than near zero.

## Output divider runt at ss_cold

`postdiv_runt` reads 392.2 ps at ss_cold against 400 ps, an 8 ps miss of the shortest output pulse at the top rate.
