# Ring oscillator layout (vco)

The ring is drawn by `layout/vco.tcl`, a Magic script that places the kit's own device generators (`sky130::sky130_fd_pr__nfet_01v8_draw`, `..._pfet_01v8_draw`, `..._pfet_01v8_lvt_draw` and `..._cap_mim_m3_1_draw`) and draws the wires between them. Each device is drawn once in a cell of its own with its guard ring, and identical devices share that cell. The sizes come from a table at the top of the script that follows `spice/vco.spice` finger by finger, so a change of size is a change of one line. Every other position is derived from the measured cells, and the script stops with a message when a device no longer fits its place.

![Layout drawn by layout/vco.tcl, rendered from the GDS by layout/render.py](../vco_layout.png)

## Floorplan

The three inverters, the restorer and its dummies form a small core in the middle of the block, because the ring nodes `n1`, `n2` and `n3` are the nets that set the top band. From the bottom up, the block holds:

- three starver columns, each with its stop switch and nMOS starver stacked on the `vss` rail and its pMOS starver above them, with the bias devices to the left of the first column;
- a channel where the virtual supplies (`vpK`, `vnK`) turn from the core towards their column;
- the core's nMOS row (inverter nMOS, restorer or dummy nMOS, second restorer stage);
- three node tracks, one per ring node and all of one length;
- the core's pMOS row (inverter pMOS, restorer or dummy pMOS, second restorer stage, stop holder);
- one fourth-metal strap under each bank, and the three MIM banks over the starver columns;
- the band switches over each bank, the five band lines, and a plate holder over each switch.

A bank is six unit columns wide. Bit 4 fills the first two columns, and bits 3, 2, 1 and 0 one column each, all standing on the lower edge next to the top-plate strap. Each bottom plate leaves from its block's top unit, straight up to its switch, and turns over the band lines to its holder.

The stages are matched by construction. Each inverter, restorer or dummy, spine, riser and track tap sits at the same place in its core column. `n1` and `n3` reach the outer banks over fourth-metal runs of one length, and `n2` carries a stub of the same length, so that all three nodes have the same metal. In the same way, `vp2` and `vn2` carry third-metal stubs as long as the turns of the outer stages' virtual supplies, which keeps the three stages' `vp` between 27.0 and 28.0 fF and `vn` between 25.7 and 26.2 fF.

Sources at a supply are tied to their guard ring by local interconnect, and the rings carry first metal along the supply lines. Stacked devices share a ring side, and one device of each pair draws no contacts on it. An n-well covers each pMOS row.

Each plate holder has a ring of its own and stands over its switch, with its gate right above the switch's gate, so that one first-metal line joins both gates to their band line. A holder that is wider than its switch moves to the right, over the switches of the lower bits. Their band lines lie below its own, so its gate drop meets none of their risers, and the script stops if it would.

## Building and checking

| Step | Command | Result |
|---|---|---|
| Layout | `make layout` | `build/layout/vco.gds`, a few seconds |
| DRC and LVS | `signoff run signoff/vco.toml --only drc,lvs` | kit KLayout deck, Magic full rules, netgen |
| Extraction | `signoff extract signoff/vco.toml vco` | `build/extracted/vco.spice`, capacitance only |
| Planted fault | `signoff run signoff/vco.toml --only faults` | LVS must fail on the patched copy |
| Picture | `$PYTHON_EXE layout/render.py` | `doc/vco_layout.png` from the GDS |

Neither the GDS nor the extraction is committed. The planted fault `vco_missing_via` removes the via between the second stage's pMOS inverter drains and the node spine, so LVS reports `n2` and `n3` unmatched.

## Wires that matter

| Net | Route |
|---|---|
| `n1`, `n2`, `n3` | A third-metal spine in the core column joins the inverter drains, the node's second-metal track and the bank's top-plate strap. |
| next-stage gates | One first-metal riser from the inverter nMOS gate row to the inverter pMOS gate row, with a via onto the previous node's track. |
| `vpK`, `vnK` | Third metal from the inverter sources down through the channel to the starver drains, each turn at its own height so that no two cross. |
| bank plates (`bKsI`) | Third metal from the top unit of each block onto the switch drain strap, then over the band lines to the holder drain. Of the lines that turn right the leftmost turns highest, and of those that turn left the rightmost, so that no line crosses another. |
| `band0` to `band4` | Second-metal lines across all three banks. Each switch gate rises and each holder gate drops to its line on first metal. |
| `ifix`, `pbias` | First-metal lines along the gate rows of the nMOS and pMOS starvers, from the bias diodes through all three columns. |
| `r1` | A fourth-metal hop over the node spines, from the first restorer stage to the second. |
| `en` | Second metal from the stop holder's gate down to the first stop switch. |

## Extraction

Capacitance on each ring node, the sum of every capacitor on the node in `build/extracted/vco.spice` (`signoff extract signoff/vco.toml vco`, layout of the sizes in `layout/vco.tcl` with the plate holders at L = 1.5 µm and the 2.4 µm MIM unit):

| Node | Total (fF) | To its own bank plates (fF) | To everything else (fF) |
|---|---|---|---|
| `n1` | 56.2 | 31.7 | 24.4 |
| `n2` | 56.4 | 31.7 | 24.7 |
| `n3` | 56.3 | 31.7 | 24.6 |

The check `pex` of `signoff run signoff/vco.toml --only pex` gives `vco.wiring_fF` = 752.9 fF over all nets of the same layout, whose area is 113.6 × 81.5 µm (`vco.area_um2` = 9252).

The ring testbench at tt (`signoff sim signoff/vco.toml ring --corner tt`, once on the extraction and once with `--schematic`) gives:

| Figure | Extracted | Schematic | Ratio |
|---|---|---|---|
| `top_mhz`, band 0 at DAC code 1791 | 1893 | 2995 | 0.63 |
| `bottom_mhz`, band 31 at DAC code 256 | 355 | 406 | 0.87 |
| `overlap_pct` | 59.3 | −73.1 | |

On the extraction the ring meets its locked rows at every corner (`signoff sim signoff/vco.toml ring --corner CORNER`):

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| `top_mhz` | 1893 | 1422 | 2556 | ≥ 1200 |
| `bottom_mhz` | 355 | 257 | 504 | ≤ 600 |
| `overlap_pct` | 59.3 | 48.2 | 63.4 | ≥ 10 |
| `r_min` | 1.21 | 1.18 | 1.22 | |

The top band loses most, because there every bank unit is off and the node carries its wiring and the units' parasitics with little else. The bottom band keeps most of its speed, because there the switched-in capacitors dominate. Note that the extracted bands overlap where the schematic's do not, because the fixed wiring makes each band step a smaller share of the node's capacitance, so that adjacent bands lie closer together.

Most of the capacitance to the plates belongs to the generator's MIM unit. An extraction of a bare column of eight 2.4 µm units gives 0.9 fF a unit between the plates, in parallel with each capacitor, 0.18 fF a unit from the top plate to the substrate and 0.64 fF a unit from the bottom plate. A bank node therefore carries 5.9 fF (bit 0) to 29.2 fF (bit 4) with its switch and holder, most of it the unit's own, which does not shrink with shorter wires. The rest of the node is the inverters' own drain metal beside their source and gate metal (about 6 fF), the spine, the track and the fourth-metal strap.

Two variants were extracted and dropped. Shields between the node tracks added about 3 fF a node. Hanging bits 2, 1 and 0 from the upper edge of the bank shortened their plate exits, but the longer top-plate metal cost the ring more than the shorter exits saved, and the top band came out slower in a scratch testbench at tt.

## Design failures

- **Contacts of abutting guard rings.** Stacked devices shared a ring side, and the two subcells' tap contacts overlapped in part, which Magic refuses between subcells. One device of each pair now draws no contacts on the shared side (`gbc 0` or `gtc 0`), and its ring joins the other by local interconnect.
- **Via rows of side-by-side rings.** Bias devices abutted left to right, and the first-metal via rows of neighbouring rings ended 0.19 µm apart (`mcon.2`, `met1.2`). The bias devices now stand 0.6 µm apart with full rings.
- **Open diodes.** The tail, `pbias` and `ifix` diodes each joined drain and gate at a gate between two drain columns, outside the strap's reach, so LVS found their gates on nets of their own. The strap is now extended to the joint.
- **Floating bank column.** The top-plate strap began at the node spine, right of the first unit column, so that column's top plates floated and LVS counted 18 capacitors against 15. The strap now spans every column.
- **Small third-metal pad.** The via stack of the `r1` hop left a 0.13 µm² pad on third metal (`met3.6`). A 0.5 µm square is added there.
- **Notches at via pads.** Via pads of different heights on a 0.3 µm strap left notches under the second-metal spacing (`met2.2`). Straps, tracks and lines are now 0.38 µm wide, as tall as the largest pad.
- **Renamed top cell.** Saving the cell as `build/layout/vco.mag` renamed it to its path, so the GDS held no cell `vco`. The script now writes only the GDS.
- **Bias link through a neighbour.** With the nMOS bias row started under a different edge than the pMOS row, the mirror's strap ran across the pMOS diode to reach the `ifix` link (`met2.2`). Both bias rows now start at the same edge, and each link stands where its two devices overlap.
- **Stub against the bus.** The `n2` matching stub ran 0.1 µm below the `n3` bus (`met4.2`). It now runs along the upper edge of the pMOS row.
- **Plate exit beside its drop.** With 2.4 µm units the bit 2 line left its switch 0.54 µm from the plate exit that lands there (`met3.2`). A line now leaves from the exit itself when one is that close.
- **Holder chain against its switches.** The plate holders abutted in one chain centred on the bank, and each bit line turned at a fixed height by bit. With the holders at L = 2 µm the chain shrank from 27 to 17 µm (14 µm at 1.5 µm), so it no longer stood over the switches below it. The gate drop of the bit 1 holder then ran down over the bit 2 switch's gate riser on first metal, and LVS found `band1` and `band2` shorted. The plate lines of bits 0 and 1 also crossed on third metal. Each holder now stands on its own ring over its switch, the turns are stacked by the direction of each line, and the script stops when a holder's gate drop would meet another switch's riser. Holders too long to stand side by side (L = 4 µm) still abut in the chain.
- **No clock at the bottom of the window with long bias diodes.** Drawn first with single long diodes (`ifix` diode and copy 6 × 5/1.8 µm, `pbias` diode 6 × 5/4.2 µm), the ring at band 0 and DAC code 256 at tt settled to a swing of `n1` between about 0.8 V and 1.36 V on the extraction, so the restorer's output stayed high and the ring testbench found no clock. The schematic gave no clock there either. A long diode mirrors into the short starvers with a ratio that moves with current, and at the window's low end the nMOS starvers fell far below the pMOS ones. The diodes are now stacks of the starvers' own unit, as in the table above.
- **Stacked bias drawn and taken out.** The stacked bias (`ifix` diode and its copy as 8 stacks of 8 units of 6.29/0.3 µm, `pbias` diode as 2 stacks of 2 units of 5.7/0.7 µm, tail pair at 10/1.4 µm) was drawn at 139.0 × 81.5 µm, with the stacks as rows of fingers on the ground rail left of the first column, and it passed DRC, LVS and the three ring rows (`signoff run --only lock,drc,lvs,pex,faults` and `signoff sim signoff/vco.toml ring`, commit f2b481d: top 1876, 1419 and 2512 MHz, bottom 345, 251 and 484 MHz, overlap 60.3, 51.1 and 63.0% at tt, ss_hot and ff_cold). The loop bench's trim failed with it at ss_hot (see the ring notes, "Stacked bias too slow for the trim's counts"), so the layout script keeps the first cut's bias devices.

The switches and holders stand beside the banks, not under them. The MIM rule `capm.10` forbids diffusion, tap and n-well edges under a capacitor, via2 must stay 0.14 µm clear of one, and third metal of another net 1.34 µm.
