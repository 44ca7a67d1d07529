# Bias, tail DAC and transconductor notes

The bias block is a beta multiplier (K = 4, `res_high_po` degeneration) whose PTAT current is summed at each output with a CTAT current, Vgs of a wide lvt nMOS forced across a second `res_high_po` resistor. Every `ib_*` output is one PTAT and one CTAT pMOS in parallel, so all five outputs carry the same compensated current. The DAC runs its reference at 100 µA with degenerated mirrors and an RC-filtered unit gate line (2 MΩ, 10 pF). The transconductor is a pair of flipped followers with the 5 kΩ `res_high_po` degeneration between their sources, so Gm tracks the pump resistor.

## Results

Schematic simulations with estimated wire loads, benches `bias`, `gm`, `tail_noise` and `idac`.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ib_dac (µA) | 9.95 | 8.67 | 11.63 |
| ib_dac drift, −40 to 125 °C (%) | 1.4 | 2.1 | 0.3 |
| start-up after supply ramp or enable (µs) | 0.05 | 0.06 | 0.04 |
| gm Gm (µS) | 193 | 158 | 234 |
| gm I0 (µA) | 73.9 | 71.8 | 76.6 |
| gm linearity over ±0.3 V (%) | 1.4 | 1.4 | 3.2 |
| idac current at code 1024 (µA) | 99.8 | 96.8 | 101.7 |
| idac LSB (nA) | 97.4 | 94.5 | 99.3 |
| idac largest DNL (LSB) | 0.006 | 0.005 | 288 |
| idac monotonic | yes | yes | no |
| tail s²·Si/I², worst 0.1 to 10 MHz (dB/Hz) | −140.0 | −140.7 | −139.2 |

Gm follows the poly sheet resistance at the corners, which is intended because the product Gm·R with the pump resistor is what sets the loop gain.

## Open items

The DAC is not monotonic at ff_cold, where one code step is 288 LSB in error while the end points are correct. The failing code has not been located yet. The full 2048-code sweep takes about two minutes a corner.


The tail noise misses the −150 dB/Hz line by about 10 dB. The worst point is at 0.1 MHz, where flicker noise dominates, and the line is met within 0.5 dB only near 10 MHz. The contributors have not been broken down yet. The likely candidates are the transconductor's 70 µA pMOS sources and output copy, which reach the tail unfiltered, and the DAC's unit devices. The bias outputs are not cascoded.

## Failures met

### Core pMOS out of headroom

The first CTAT branch used `pfet_01v8` diodes at 5 µA, which need about 1.4 V of Vsg, so the follower was left with no drain voltage and the loop railed its gate at vdd. All bias pMOS were changed to `pfet_01v8_lvt` (W = 4 µm, L = 2 µm), which brings Vsg near 1.0 V.

### CTAT branch came out PTAT

With a W/L = 1 device at the PTAT current, Vgs rose with temperature because the device sat above its zero-TC point. A wide lvt device (W/L = 40 in 8 fingers) in weak inversion gives the falling Vgs that the branch needs.

### Transconductor gain lost to body effect

The first flipped followers had their input bodies at vss, so each source followed its gate by only 0.86 and Gm came out at 170 µS. The input pair now has its bodies tied to their sources, which needs the two devices in an isolated p-well (deep n-well) in layout.

### Bench subcircuits and multipliers

A subcircuit defined inside the DAC testbench failed with "too few parameters", and an `m=` multiplier on a user subcircuit broke the kit device parameters. The drivers are written out as transistors, and the DAC cell takes its multiple as a `units` parameter passed to each device's `m`.
