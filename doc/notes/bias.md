# Bias, tail DAC and transconductor notes

The bias block is a beta multiplier (K = 4, `res_high_po` degeneration) whose PTAT current is summed at each output with a CTAT current, Vgs of a wide lvt nMOS forced across a second `res_high_po` resistor. Every `ib_*` output is one PTAT and one CTAT pMOS in parallel, so all five outputs carry the same compensated current. The DAC runs its reference at 100 µA with degenerated mirrors and an RC-filtered unit gate line (2 MΩ, 10 pF). A timed switch shorts the filter resistor for about 1.4 µs after the bias current appears, so the DAC current settles before the ring is counted. The transconductor has its own notes (`gm.md`).

## Results

Schematic simulations with estimated wire loads, benches `bias`, `gm`, `tail_noise` and `idac`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ib_dac (µA) | 9.95 | 8.67 | 11.63 |
| ib_dac drift, −40 to 125 °C (%) | 1.4 | 2.1 | 0.3 |
| start-up after supply ramp or enable (µs) | 0.05 | 0.06 | 0.04 |
| idac current at code 1024 (µA) | 99.8 | 96.9 | 101.7 |
| idac LSB (nA) | 97.4 | 94.6 | 99.3 |
| idac largest DNL (LSB) | 0.006 | 0.006 | 0.007 |
| idac monotonic | yes | yes | yes |

The bias and DAC rows above were not rerun after the transconductor changes below, which do not touch those blocks. The `bias` testbench was rerun with the CTAT loop's larger capacitor (see Local loops) and gave the same figures.

## Local loops

The bias block holds two loops, which the `local_loops` command bench opens at a gate and measures with `.ac` inside the chip's chain (see `gm.md` for the method).

The CTAT loop (`cr` → XMa → `cx` → XMb → `cr`) is negative, and XCc on `cx` is its dominant pole. With the first 50 fF it had 29.4° at 106 MHz at tt, 33.3° at ss_hot and 24.4° at ff_cold, because the second pole, XMa's 40 µm² gate on `cr`, sat close to the crossover. XCc is now 0.45 pF (15/15 µm MIM).

The beta multiplier's core (`pg` → XMP1 → `ng` → XM2 → `pg`) is a positive loop. It is stable when its gain stays under 1 at every frequency, and its largest gain is at DC, where the degeneration R1 holds it under 1. The bench prints that largest gain.

| Figure (`local_loops`) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `bias_ctat_margin_deg` | 69.4 | 70.2 | 67.7 |
| `bias_ctat_crossover_mhz` | 26.1 | 19.3 | 35.4 |
| `bias_ctat_gain_margin_db` | 23.8 | 26.1 | 21.5 |
| `bias_core_gain_db` | −5.47 | −5.55 | −5.45 |

## Transconductor at the chip's voltages

The `gm` and `tail_noise` testbenches take `vcm` from an idle pump's own buffer and load the transconductor's output with the DAC at mid-code and the stopped ring's tail input, all biased by the bias block. The earlier benches used an ideal 0.9 V `vcm` and a pMOS diode that held the tail near 1.25 V, while the chip's `vcm` is half the supply and its tail sits near 1 V. In `gm` the input `vprop` still comes from `vcm` plus a swept source through a 10 kΩ poly resistor. In `tail_noise` both inputs come from the pump, so the pump resistor's noise is included. Every device in these benches is a 1.8 V device, which avoids the kit's negative thermal noise of a fully-on `nfet_g5v0d10v5`.

The `fast` input shorts the 1 MΩ gate-line resistor with a 2/1 µm transmission gate. With `fast` high from the bias enable until 2 µs after it, the `gm` testbench compares the transconductor's output current with its DC value from 2 µs after the enable to 2.9 µs (`gm_settle_pct`) and prints when it last crossed 1% of that value (`gm_settle_us`). Without the bypass the filter takes about 14 µs.

The present transconductor's figures are in `gm.md`.

## Settling read as 5.9% at ff_cold

The first `gm` run at ff_cold read the output current 5.9% off at 2 µs, and its waveform swung by 20 µA peak to peak with a 15 ns period until `fast` fell. The testbench's time step was at most 5 ns. From the DC operating point with a 10 ps step there was no oscillation, and the start-up with a 0.5 ns step settled to 0.12%, so the swing was the integration ringing at the step. The testbench now limits the step to 0.5 ns.

## Failures met

### Core pMOS out of headroom

The first CTAT branch used `pfet_01v8` diodes at 5 µA, which need about 1.4 V of Vsg, so the follower was left with no drain voltage and the loop railed its gate at vdd. All bias pMOS were changed to `pfet_01v8_lvt` (W = 4 µm, L = 2 µm), which brings Vsg near 1.0 V.

### CTAT branch came out PTAT

With a W/L = 1 device at the PTAT current, Vgs rose with temperature because the device sat above its zero-TC point. A wide lvt device (W/L = 40 in 8 fingers) in weak inversion gives the falling Vgs that the branch needs.

### Transconductor gain lost to body effect

The first flipped followers had their input bodies at vss, so each source followed its gate by only 0.86 and Gm came out at 170 µS. The input pair now has its bodies tied to their sources, which needs the two devices in an isolated p-well (deep n-well) in layout.

### Bench subcircuits and multipliers

A subcircuit defined inside the DAC testbench failed with "too few parameters", and an `m=` multiplier on a user subcircuit broke the kit device parameters. The drivers are written out as transistors, and the DAC cell takes its multiple as a `units` parameter passed to each device's `m`.

### DAC code 544 at ff_cold

The sweep read 25.4 µA at code 544 instead of 54.0 µA (a step of −287 LSB from code 543). The decoder levels and switch drain voltages were correct. The unit source nodes of the first segment and of bit 5 had converged to about 1.1·10⁹ V, a second DC solution of the kit's `res_xhigh_po` model, whose voltage coefficient drives the resistance to zero near 2 kV across the device and negative beyond it. Every unit cell now has a p+ to n-well junction (a pMOS with all three terminals on the source node, well at vdd) that is reverse biased in operation and clamps that node for the solver. The sweep is monotonic at ff_cold, and the number of operating points that needed gmin stepping fell from 1220 to a handful.

### Tail noise attempts

The relative noise of the 170 µA tail was broken down by device with `.noise` and per-device contributions at 0.1 MHz (typical corner). In the first cut the transconductor's output copy `XMo` gave 44% and its vcm-side feedback sink `XMfb2` 40%, because the follower loop turns the sink's noise into a gate voltage that the copy repeats. Its bias receiver gave 9% and the bias core 3%, and the DAC less than 1%.

| Attempt | Change | Worst s²·Si/I², tt (dB/Hz) |
|---|---|---|
| 0 | First cut | −140.0 |
| 1 | 1 kΩ degeneration and L = 4 µm on both feedback sinks and the copy, long degenerated receiver | not measured at first, Gm 145 µS, I0 63 µA, linearity 32% |
| 2 | No degeneration, `XMfb2` and `XMo` at L = 4 µm, `XMfb1` back to L = 1 µm, receiver kept, sources at 15 units | −147.8 (0.1 MHz point) |
| 3 | `XMfb2` and `XMo` at W = 20 µm, L = 8 µm | −149.5 (0.1 MHz point) |
| 4 | Gate filter resistor from 1 to 2 MΩ | −150.6, rejected: oscillates in the loop |
| 5 | Attempt 1 kept, every sink and the copy degenerated, L = 4 µm | −150.97, stable, but Gm 145 µS and 32% linearity |

Attempt 1 failed because degeneration of the feedback sinks lowers the follower loop gain, and `XMfb1` entered triode at the low end of the input range. In attempts 2 to 4 `XMfb1` was kept short, because its noise never leaves the loop. After attempt 4 the remaining contributors at 0.1 MHz are the copy and sink (about 45% together), the bias core through the transconductor's gate filter and the transconductor's pMOS source. The figures of attempts 2 and 3 are the 0.1 MHz point of the scratch breakdown, and that of attempt 4 is the `tail_noise` bench.

### Transconductor oscillated in the loop

The lock run at tt showed `vprop` swinging from 0.75 to 1.06 V every reference cycle and the ring frequency moving by ±20 MHz. A scratch deck of bias, PFD, pump, transconductor, DAC and ring, with a fixed 100 ps skew, showed the same growing ringing at about 100 MHz, and none with the transconductor's inputs tied to a source. The long, undegenerated `XMfb2` and `XMo` of attempts 3 and 4 put about 12 pF on the follower's gate node `y2`, which its 10 µA level shifter drives slowly, so the follower loops lost their phase margin once the pump's 10 kΩ source impedance was on `vprop`. The circuit of attempt 2 rings the same way in that deck. The circuit of attempt 1 (every feedback sink and the copy degenerated, L = 4 µm) settles within a cycle, so it is the one in use, and its figures are below.

| Figure (attempt 1, `gm` and `tail_noise` testbenches) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `gm_us` | 145 | 93 | 206 |
| `i0_ua` | 63.5 | 55.5 | 68.2 |
| `gm_linearity_pct` (±0.3 V) | 32 | 23 | 46 |
| `tail_noise_dbhz` | −150.97 | −150.90 | −150.25 |

The low Gm is taken up by the pump code, which the gain trim sets from the measured ring gain. The linearity misses its 10% target because `XMfb1` enters triode at the low end of the input range. In lock `vprop` moves by tens of millivolts, so this matters only in acquisition. Compensating the follower loops for the undegenerated devices would recover both. The present circuit does that, and its notes are in `gm.md`.

### DAC start-up bypass

With the unit gate capacitance (about 40 pF on the gate line and 18 pF on the reference diode) the filter's time constant is near 100 µs, not 20 µs, and the DAC carried no current 2 µs after enable. A pair of diodes across the filter resistor was rejected because it stops conducting with about 0.25 V still across the resistor, which then decays at the same 100 µs. The DAC now detects `ib_dac` with a weak inverter, charges a 2 pF timer from a quarter of a 5 µA pMOS unit, and closes a transmission gate (nMOS 16 µm, pMOS 32 µm) across the resistor until the timer trips. The switch is open in steady state, so it adds no noise. In a scratch transient at tt with the bias block and the DAC at mid-code, the switch opened 1.41 µs after `en` rose, and 2 µs after `en` the DAC current was 98.32 µA against 98.37 µA at the DC operating point, 0.054% low. With the 4 µm and 8 µm switch of the first try it was 0.175% low, because the gate line had not caught up with the reference diode when the switch opened.
