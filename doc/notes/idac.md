# Tail DAC notes

The tail DAC sinks code × 97.7 nA from the ring's tail. The eight low bits are binary cells and the three top bits drive seven thermometer segments of 256 units each. A unit is a long nMOS (0.42/8 µm) over a 2 MΩ `res_xhigh_po` degeneration, and a pair of minimum switches steers its current into `idac` or dumps it to `vdd`. The 10 µA of `ib_dac` is copied ten times by a degenerated nMOS mirror and once more by an lvt pMOS pair into a reference diode of 966 units, whose gate reaches the array through a 2 MΩ and 10 pF filter. The start-up bypass of that filter and the earlier DAC results are described in the bias notes ("Bias, tail DAC and transconductor notes").

## Matching

The kit's mismatch models draw one offset per device instance and scale it by 1/sqrt(W·L·mult). A device written with `m` alone is treated as one device, so every parallel copy gets the same offset. Every multiplied device in the DAC therefore carries `mult` equal to its `m`. The layout must draw these as separate units, with each segment and each binary cell spread over the array in common-centroid order, because the model then assumes independent offsets.

| Device | Size | Reason |
|---|---|---|
| unit source `XMs` | 0.42/8 µm, `m` = `mult` = units | long device, gm per amp kept low |
| unit degeneration `XRs` | 0.35 × 294 µm `res_xhigh_po`, `m` = `mult` = units | 2 MΩ, 0.2 V drop |
| reference diode `XRef` | 966 units | trims the gain loss of the output drain voltage |
| input degeneration `XRr` | 1.41 × 14.3 µm `res_xhigh_po` | 20 kΩ, about 1% matching |
| 10× copy `XMr2`, pMOS pair `XMpd`, `XMpr` | `m` = `mult` = 10 and 20 | unchanged sizes, offsets now averaged |

The input degeneration was a 0.35 × 2.9 µm strip, whose 4.6% resistance mismatch moved the whole DAC current. The wider strip has the same resistance at tt (21.17 kΩ against 21.18 kΩ in a scratch operating point), so the nominal current is unchanged.

## Results

Schematic simulations with estimated wire loads. The nominal figures come from `signoff sim signoff/ophid.toml idac --corner C --samples 0`, the tt column from the nominal run of the sample command below.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| current at code 1024 (µA) | 99.78 | 96.89 | 101.69 |
| LSB (nA) | 97.43 | 94.59 | 99.29 |
| largest DNL (LSB) | 0.006 | 0.006 | 0.007 |
| monotonic | yes | yes | yes |

Mismatch runs at tt with 10 fixed-seed samples (`signoff sim signoff/ophid.toml idac --corner tt --samples 10`):

| Figure | Previous sizes | Present sizes |
|---|---|---|
| monotonic samples | 1 of 10 | 10 of 10 |
| largest DNL (LSB) | 3.0 to 7.4 | 0.19 to 0.54 |
| current at code 1024 (µA) | 91.3 to 111.3 | 94.6 to 104.4 (sigma 3.2) |

The remaining spread of the code-1024 current is a gain error of the whole DAC, which the band search absorbs. It includes the offset of the testbench's lvt mirror, which stands in for the bias block's output and is not part of the DAC.

The switches, the unit devices and the wire loads in the current path are unchanged, so the output compliance over the tail's 0.8 to 1.2 V and the settling after a code step were not rerun.

## Non-monotonic under mismatch

The first mismatch run gave 9 of 10 samples non-monotonic, with a DNL of up to 7.4 LSB at the segment boundaries. Each binary cell and each segment was one device with `m` copies, so the model gave a 256-unit segment the relative offset of a single 0.42/8 µm unit, and the step from 255 binary units to the next segment spread by several LSB. The worst step of every sample was at a multiple of 256. Declaring `mult` on every multiplied device, as the layout will draw them, brought the worst DNL to 0.54 LSB, and the wider input degeneration cut the spread of the full-scale current.
