# Transconductor notes

The transconductor turns `vprop` − `vcm` into a current for the ring's tail, beside the DAC. Each input drives a flipped voltage follower. An lvt nMOS input device, with its body on its source, carries a fixed current from a degenerated pMOS source, and a feedback sink on the input's source takes everything else that arrives there. The source of each input therefore follows its gate one to one, and the 6.3 kΩ `res_high_po` resistor between the two sources (XRg) carries (`vprop` − `vcm`)/Rg. The vcm-side sink carries 70 µA plus that current, and the output is a copy of that sink, so Gm follows 1/Rg and tracks the pump resistor, which is the same kind of poly.

| Port | Direction | Use |
|---|---|---|
| `vprop` | input | proportional node of the pump's filter |
| `vcm` | input | the pump's buffered vdd/2 |
| `ib_gm` | input | 10 µA from the bias block |
| `fast` | input | high shorts the gate-line filter while the bias settles |
| `iprop` | output | current sink into the ring's tail, about 70 µA + Gm·(`vprop` − `vcm`) |
| `vdd`, `vss` | supply | |

## Circuit

The two followers differ, because only the vcm side feeds the output.

| Part | vprop side | vcm side |
|---|---|---|
| pMOS source | 70 µA, 56/2 µm lvt, 1 kΩ degeneration | the same |
| Input | 40/0.5 µm lvt, body on source | 80/0.5 µm lvt, body on source |
| Sink drive | lvt follower (body on source, 40 µA) from `x1` to `y1` | `x2` drives the sink's gate directly |
| Feedback sink | 120/0.5 µm, not degenerated | 80/4 µm, 0.7 kΩ degeneration |
| Dominant pole | 2.6 pF MIM from `x1` to vdd | the gates of the sink and the copy on `x2` |

The vprop side sets the input capacitance that the ripple pole sees, so its input is small and its loop is fast. Its sink's noise never leaves the loop, so the sink is short and wide. The vcm side's sink and its copy (XMo, also 80/4 µm with 0.7 kΩ) set the tail noise, so they are long and degenerated. The copy repeats the sink's noise as well as its own, because the loop holds the sink's current and moves its gate instead.

All the pMOS sources share one gate line from a diode, filtered by 4 MΩ and 2.5 pF (corner near 16 kHz). With `fast` high a 2/1 µm transmission gate shorts the 4 MΩ, so the line settles in about 1 µs.

Both input devices and the vprop-side follower have their bodies on their sources. In layout they must sit in isolated p-wells (deep n-well).

## Loop gain

Every local loop of the analog blocks is measured by the `local_loops` command bench (`benches/local_loops.py`). It reads each block's subcircuit from `$SIGNOFF_NETLIST`, writes a copy with one gate moved to a new port, and runs `.ac` on the copy inside the chip's own chain at the corner. That chain is the bias block, the pump (idle at code 32, or up or dn held at code 9, which puts `vprop` about 0.3 V above or below `vcm`), the transconductor, the DAC at mid-code and the stopped ring. Because the copy is made from the netlist under test at every run, it cannot drift from the circuit.

Each loop is opened at the gate twice:

- L-C break: a 1 kH inductor from the node to the gate keeps the operating point, and a 1 F capacitor feeds the ac source to the gate. This drops the broken gate's own load from the node.
- Double injection (Middlebrook): a 0 V source in the gate wire and a current source into the gate, run once each. T = (Tv·Ti − 1)/(Tv + Ti + 2) keeps every load.

Every row takes the smaller margin of both methods and the three pump settings, and the bench logs each one. The gain margin is read where the phase first reaches −180° above crossover. A positive-feedback loop is judged by its largest gain at any frequency, which must stay under 1 (0 dB) so that the loop cannot ring or latch.

| Loop | Opened at | Kind |
|---|---|---|
| `gm_vprop`: `s1` → XM1 → `x1` → XMf1 → `y1` → XMfb1 → `s1` | gate of XMf1 | negative |
| `gm_vcm`: `s2` → XM2 → `x2` → XMfb2 → `s2` | gate of XMfb2 | negative |
| `vcm_buffer`: the pump's two-stage `vcm` buffer | gate of XMvc | negative |
| `bias_ctat`: `cr` → XMa → `cx` → XMb → `cr` | gate of XMb | negative |
| `bias_core`: the beta multiplier, `pg` → XMP1 → `ng` → XM2 → `pg` | gate of XMP1 | positive |

The other blocks hold no local analog loop. The DAC and the ring's tail input are mirrors and diodes, and the DAC's start-up timer is a one-shot. The converter's comparator runs open loop, and its hold of the clear until `vc` is back above the trip level is a logic handshake. The ring is an oscillator by design, and the PFD, dividers and output buffer are logic whose latches regenerate by design.

`tests/test_local_loops.py` checks the netlist copy on a small cell, both methods against the closed form of a diode-connected device with 1 pF of gate, the margins of an analytic two-pole loop, and that a missing subcircuit, device or `.ends`, a device that is not a MOSFET and a truncated ac file all stop the bench.

## Kick and tail ring

The `gm` testbench puts the pump's 10 kΩ and 0.32 pF between `vcm` and `vprop`, and kicks `vprop` through a 5/5 µm MIM capacitor with a 0.23 V step at 20 ns (10.6 fC at tt). The filter bypass is off, as in lock. `tail_ring_na` is the largest |i(t) − i₅(t)| of the ring's tail current from 10 to 40 ns after the kick, where i₅(t) is the mean of i over the 5 ns centred on t. The kick's own decay through the ripple pole is nearly straight over 5 ns, so it drops out, while a ring at 100 MHz or above stays in. The limit is 100 nA. With the ring's gain near 1.5 MHz/µA, a 100 nA ring at 150 MHz moves the frequency by 150 kHz, a modulation index of 10⁻³, and leaves sidebands near −66 dBc, far under the spur budget.

`kick_half_ns` is the time from the kick until the tail current has risen by half of its peak.

## Results

Schematic simulations with estimated wire loads. Each figure comes from `signoff sim signoff/ophid.toml BENCH --corner C --samples 0` with the bench named in the first column.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `gm.gm_us` | 150.6 | 126.7 | 179.3 |
| `gm.i0_ua` | 65.2 | 55.5 | 77.5 |
| `gm.gm_linearity_pct` (±0.3 V) | 1.59 | 5.47 | 0.08 |
| `gm.gm_settle_us` | 0.83 | 0.99 | 0.62 |
| `gm.kick_fc` | 10.6 | 12.2 | 9.2 |
| `gm.kick_peak_ua` | 1.31 | 1.16 | 1.47 |
| `gm.kick_half_ns` | 4.06 | 5.10 | 3.16 |
| `gm.tail_ring_na` | 30.6 | 33.2 | 16.0 |
| `tail_noise.tail_noise_dbhz` | −151.00 | −150.14 | −151.44 |
| `cp.ripple_pole_ns` | 3.40 | 4.61 | 2.51 |
| `cp.mismatch_pct` | 2.37 | 3.98 | 1.82 |
| `cp_t2d.ripple_pole_ns` | 3.44 | 4.67 | 2.53 |
| `cp_t2d.vprop_rest_mv` | 0.46 | 0.43 | 0.61 |
| `local_loops.gm_vprop_margin_deg` | 68.9 | 71.2 | 56.5 |
| `local_loops.gm_vcm_margin_deg` (L-C break, the smaller) | 61.6 | 56.4 | 64.4 |
| `local_loops.gm_vcm_injection_margin_deg` | 77.4 | 76.2 | 78.2 |
| `local_loops.gm_gain_margin_db` | 8.85 | 7.72 | 9.63 |

The earlier transconductor, run in the same `gm` testbench, read `tail_ring_na` 227.9 nA at tt, 51.6 nA at ss_hot and 1122 nA at ff_cold, so it fails the row at tt and ff_cold.

Gm now depends mainly on Rg, which is the same poly as the pump resistor, so Gm·R spreads less over the corners than the 1.04 to 1.81 of the earlier circuit, and the trim's pump code with it. The standing current follows `ib_gm` (70 µA at 10 µA). The wider vcm-side input lowers it by about 6 µA (55.0 against 61.0 µA at ss_hot in the `gm` testbench).

The output responds more slowly to a fast kick than the earlier circuit did, whose `kick_half_ns` read 3.36, 4.31 and 2.62 ns with a ring on top. The vcm-side loop's crossover, 9.9 to 38.4 MHz by double injection over the corners and pump settings, sets it. The copy's 80/4 µm gate is what holds the tail noise under its limit, so a faster output would need a separate buffer for that gate.

## Open items

The vprop side runs out of room at the crossed corners ss_cold (ss, 1.71 V, −40 °C) and ss_passives_low (ss, 1.71 V, 125 °C, low passives), which no sign-off corner covers. `gm_linearity` reads 98.1% and 34.0% there against 10%. The cause and the sizes that were tried are given under the failures below. A mend needs another input stage, so the row stays in `signoff/pending` under `crossing_gm_linearity`.

## Failures met

### Follower loops short of margin

The first circuit, run in `local_loops` at tt, gave the vprop-side loop 9.6° at 884 MHz and the vcm-side loop 46.9° at 88 MHz with the pump idle, and −24.2° at 114 MHz with the dn side held (`vprop` 0.29 V below `vcm`). In each loop a 10 µA follower drove a feedback sink's gate, so the high-impedance node `x` and the follower's output `y` made two poles at similar frequencies. On the vcm side `y2` carried about 3 pF of gate and was the slower of the two. On the vprop side nothing set a dominant pole.

The vcm side now drives the sink's and the copy's gates from `x2` directly, which leaves one slow node in that loop. The vprop side keeps its follower, which it needs for headroom, and gets a 2.6 pF MIM capacitor on `x1` as its dominant pole. With 1.8 pF and 20 µA in the follower the wide sink's gate on `y1` left 37.7° at ff_cold with the dn side held, so the follower now runs at 40 µA.

### Gm lost at both ends of the input range

At +0.3 V the vcm-side sink carried 130 µA and the chain through the follower lifted `x2` to 1.65 V, so the pMOS source left saturation (28.8% at tt). At −0.3 V and ss_hot `s1` sits near 34 mV, because the input's Vgs is 0.52 V there, so the vprop-side sink works in triode. With a 20/0.5 µm sink the loop's gain fell under 1 there (`local_loops`, ss_hot, dn held), and with 60/0.5 µm Gm still fell by 10.6% at the end of the sweep (`gm` testbench, ss_hot).

Rg went from 5 to 6.3 kΩ, so the sinks carry 22 to 118 µA at tt instead of 10 to 130 µA. The vprop-side sink is now 120/0.5 µm, which keeps the loop's gain in triode. The follower's body on its source gives a level shift of 0.55 V at tt against 0.65 V before, which keeps `x1` at or under 1.18 V at ss_hot. On the vcm side, a copy pair of 80/2 µm kept the sink saturated but failed tail noise (below). At 80/4 µm with 1 kΩ the sink entered triode at +0.3 V and ss_hot, and a scratch DC sweep there read Gm 22% high at the end. The degeneration is now 0.7 kΩ, and XM2 is twice as wide as XM1, which lifts `s2` by about 40 mV at ss_hot.

### Tail noise over the limit

The earlier circuit read −150.97, −150.80 and −150.29 dB/Hz in the `tail_noise` testbench. Each step below was judged by that bench and by a `.noise` breakdown at 100 kHz from a scratch copy of its deck.

| Step | `tail_noise_dbhz` | Largest contributors at 100 kHz |
|---|---|---|
| Sink and copy 80/2 µm (the area of the earlier 40/4 µm), 1 kΩ | −149.27 (tt) | |
| 80/4 µm, 1 kΩ | −149.93 (tt) | bias core 35%, copy 15%, sink 13%, vcm-side pMOS source 12% |
| gate-line filter 2 MΩ | −151.57 (tt) | |
| degeneration 0.5 kΩ, for linearity | −150.42 (tt), −149.63 (ss_hot) | copy 32%, sink 29%, pMOS source 16% (ss_hot) |
| pMOS sources degenerated by 2 kΩ, 0.7 kΩ with the wider XM2 | −150.13 (ss_hot) | copy 36%, sink 32%, pMOS source 5% |
| 1 kΩ on the pMOS sources, filter 4 MΩ and 2.5 pF (see the settling failure) | −151.00 (tt), −150.14 (ss_hot), −151.44 (ff_cold) | |

The relative flicker noise of a strongly inverted device at a fixed current falls with L squared and does not depend on W, which is why 80/2 µm lost to 80/4 µm. The ss_hot figure stays 0.66 dB worse than the earlier circuit's, because the sink's degeneration is limited by the headroom under `s2`.

### Settling slowed by the degenerated diode

With 2 kΩ on each pMOS source (14 kΩ on the diode) and the 5 pF filter capacitor, the diode charged the line so slowly that the output was still 1.1% off 2 µs after enable at ss_hot (`gm_settle_us` 2.9, `gm` testbench). Halving the degeneration and the filter capacitor, with the resistor doubled to keep the corner, gives 0.99 µs.

### L-C break on a large gate

The L-C break at the vcm-side sink's gate drops about 1.8 pF from `x2`, which is the loop's dominant node. It reads 56.4° at ss_hot with the up side held where double injection reads 76.2°, so the break is pessimistic there, and the gain-margin row (at least 6 dB) is met by the break's 7.7 dB. Where the broken gate is small (the follower XMf1, the buffer's input XMvc and the bias block's XMb and XMP1) both methods agree within 0.5°.

### Vprop side out of headroom at slow and cold

At the bottom of the sweep the input's source sits at `vcm` − 0.3 V − Vgs(XM1), and the feedback sink below it needs a few tens of millivolts. The operating points of a scratch copy of the crossed corners' `gm` deck give these figures.

| Corner | Vgs of XM1 at `vprop` = `vcm` | `s1` at −0.3 V | `x1` at −0.3 V | Gm at −0.3 V and at 0 (µS) |
|---|---|---|---|---|
| ss_cold | 0.618 V | 1.9 mV | 1.666 V | 2.95, 158.1 |
| ss_passives_low | 0.547 V | 17.3 mV | 1.322 V | 112.7, 170.9 |

At ss_cold the input would need `s1` below vss. `s1` stops at vss, the loop drives `x1` up until the pMOS source XMx1 leaves saturation, and Gm collapses over the last 0.1 V of the sweep. At ss_passives_low the loop still holds, but the low Rg lets XMfb1 carry about 130 µA at 17 mV, deep in triode, and the slope falls by 34% at the end of the sweep.

The input needs about 0.1 V less Vgs at ss_cold, and sizing does not give it. A scratch sweep of one lvt device with its body on its source at 70 µA and ss_cold read 0.615 V at 40/0.5 µm and 0.571 V at 120/0.5 µm. Shorter channels, 40/0.35 down to 40/0.15 µm, read 0.615 to 0.65 V, because the models' threshold rises at short length. A scratch `gm` run at ss_cold with XM1 at 120/0.5 µm still read 95.0%, raised the standing current by 7.7 µA through the Vgs difference to XM2, and would add about 0.2 pF of gate to the ripple capacitance. The 3.3 V native device (`nfet_03v3_nvt`) has no p-well of its own, so its body is vss. At 70 µA its source sits within 50 mV of its gate, which would put the vcm side's `s2` near 0.85 V, above `x2` (0.72 to 0.90 V at ss_cold), and its body effect on the vprop side lowers the follower's gain by about 12%, which moves Gm by the same amount. A series level shift under a native input would carry the pMOS source's noise into Rg, while the tail noise keeps only 0.14 dB of margin at ss_hot. The circuit is therefore unchanged. Complementary followers, or a native pair with its own low-noise level shift, would have to be designed and judged against the tail noise and the ripple pole.

## Loop-gain decks ran the machine out of memory

In a CI run on commit 98766c8 the kernel killed two of the `local_loops` decks at tt for lack of memory, so every margin row had no value at tt. Each deck holds ten whole chains of bias, pump, transconductor, DAC and ring and takes about 2.6 GB, and the bench ran its three pump settings side by side at each of the three corners beside the other benches. Saving only the probes did not shrink a deck. The bench now runs its three decks one after another.
