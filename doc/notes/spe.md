# Static phase error testbench notes

In lock the phase error is far below one converter step, so the converter reads a count of 0 and the integral path moves the word by the arbiter's sign alone. The loop then works as a relay that turns around the skew at which the sign flips, and that skew is the static phase error the loop holds. The `spe` testbench finds it for each mismatch sample in one transient, by stepping the skew between `ref` and `fb` toward the flip after every conversion, as the relay does, and reading where the sign changes.

## Testbench

The deck `benches/spe.sp` contains the blocks that form or load the edges that the arbiter compares:

| Part | Setting |
|---|---|
| Bias | the bias block, enabled, with diode loads on the outputs of the blocks that are left out |
| PFD | `clr`, `hold_up` and `hold_dn` low |
| Pump | loop code 38, so that its switch gates load `up`, `upb`, `dn` and `dnb` as in lock |
| Converter | N = 12 (`n4..n2` = 3), m = 15, `cal` low, `clr` high for the first reference cycle |
| Ring clock | 600 MHz from a source through `sky130_fd_sc_hd__buf_4`, leading `ref` by 300 ps as the feedback divider does in lock |
| `ref`, `fb` | 50 MHz through `sky130_fd_sc_hd__buf_4`, with the wire loads of the whole PLL |

The transconductor, the DAC and the ring are left out because they load neither `up` nor `dn`. Both `ref` and `fb` are made from one time ramp through the same comparator shape, so that `fb` differs from `ref` only by the skew held on a bench node. After each conversion the bench reads the sign 18 ns after the `ref` edge, once the converter has closed its window, and moves the skew by that cycle's step, down after an up result and up after a dn result.

| Cycle | Step | Purpose |
|---|---|---|
| 0 | none | converter held in its clear |
| 1 to 7 | 64, 32, 16, 8, 4, 2 and 1 ps | successive approximation from zero skew, reaching any odd picosecond within ±127 ps |
| 8 to 11 | 1 ps | dither across the flip, in both directions |

A linear ramp at 1 ps a cycle over the same range would need about 250 reference cycles (5 µs) a sample. The search gives the same resolution in 12 cycles (242 ns), and its last four cycles cross the flip in both directions, so a sign that depended on the previous result would show in the figures below.

The skew is measured at the PFD's pins, at half supply. The `ref` net also carries the converter's `ref` input, so for equal skews at the sources `ref` crosses half supply 4 to 5 ps later than `fb`. That difference belongs to the chip's `ref` net and is kept in the figure, while the delays of the bench's own drivers, their mismatch included, drop out.

| Figure | Meaning |
|---|---|
| `offset_ps` | midway between the lowest skew that read up and the highest that read dn, positive with `fb` late |
| `bracket_ps` | the lowest skew that read up less the highest that read dn, about 1 ps for a clean flip, zero or negative for a sign with hysteresis or out of order |
| `flips` | sign changes over the dither cycles, 3 for a clean flip |

The sign reads up (1) when `fb` is late, so a positive `offset_ps` means that the loop holds `fb` that much later than `ref`. The testbench prints no `offset_ps`, and the row fails, when a measure fails, when a step of the skew did not follow the sign that the logic reads 1 ns before the next `ref` edge, or when the sign did not flip during the dither, which means that the flip lies outside ±127 ps. The row `static_phase_error` takes `offset_ps` from 16 samples of the kit's mismatch models at tt, ss_hot and ff_cold and holds the mean ± 3σ within ±120 ps. The transient is stepped at about 2.5 ps from 100 ps before each `ref` edge to 900 ps after it (see below), and a run takes about 100 s of CPU (94 to 98 s for the nominal runs), so the row's 48 runs cost about 80 minutes of CPU. You can follow a run in its log, where a progress line gives each cycle's skew at the sources and at the pins, the sign, `ovr` and `cnt0`.

## Results

Schematic runs of the `spe` testbench (`signoff sim signoff/ophid.toml spe --corner C`, with `--samples 0` for the nominal column and `--samples 16` for the others). Every run read a bracket of 0.9 to 1.0 ps and three flips, so no sample showed hysteresis at the 1 ps step.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `offset_ps`, no mismatch | 8.2 | 11.43 | 6.5 |
| `offset_ps` over 16 samples | 4.9 to 12.7 | 7.3 to 17.9 | 4.0 to 8.9 |
| mean, σ | 8.99, 2.03 | 12.76, 2.71 | 6.74, 1.43 |
| mean − 3σ, mean + 3σ (row `static_phase_error`, ±120) | 2.9, 15.1 | 4.6, 20.9 | 2.5, 11.0 |

The offset is positive at every corner, so the loop holds `fb` 4 to 18 ps late. The systematic part (7 to 13 ps) and the spread under mismatch (3σ of 4 to 8 ps) are both well inside the architecture's budget of 20 ps and 25 ps. The transconductor, the DAC, the ring and the feedback divider are not in the testbench, and its supply is ideal, so coupling through them is not covered. In one ff_cold sample (seed 3) the converter read `cnt0` high in every other cycle at 5.7 to 7.7 ps of skew, where a count of 0 is expected. The sign was right in those cycles, and the cause has not been traced yet.

## Time steps too coarse across the edges

The first runs let the time-step control choose its own steps, capped at 50 ps. It took 40 to 60 ps steps across the `ref` and `fb` edges and the arbiter's decision, so each edge was sampled at two or three points. The flip moved from 11.5 to 15.5 ps of skew at the sources between runs that differed only in unrelated breakpoints (tt, schematic), and the skew at the pins seemed to change by 2 ps for each picosecond at the sources. A sine of 14 ps period on its own capacitor, switched on only in a window around each edge, now makes the truncation-error control take steps of at most 2.5 ps there. With a 28 ps, 14 ps and 7 ps sine and the window then ending 500 ps after the edge (steps of at most 5.2, 2.5 and 1.3 ps) the flip read 8.2, 8.2 and 8.3 ps at the pins (tt, schematic), and the pins then follow the sources picosecond for picosecond.

## Pulse bursts gave no breakpoints

The first attempt at short steps used bursts of short `PULSE` triangles (1 to 5 ps) in the same windows, so that their corners would be breakpoints. ngspice stopped only at the first corner of each burst and stepped over the rest, so the steps stayed at 40 to 60 ps. The sine on a capacitor replaced them.

## Arbiter still deciding after the window at ss_hot

At ss_hot near the flip, `up` and `dn` cross half supply about 385 ps after the `ref` edge and overlap for about 100 ps, and the arbiter has not resolved when they fall. `arba` dips to about 0.35 V and `arbb` to 1.0 V, and the sign is then set by whether the up flag (`upseen`) catches that partial dip, 500 to 700 ps after the edge (nominal run, ss_hot, schematic). The first window of short steps ended 500 ps after the edge, so that capture ran at steps of up to 100 ps. The window now ends 900 ps after the edge. The nominal ss_hot run read the same flip (11.43 ps) with either window, and the run takes about 40% longer.

## Move check too tight

The testbench first failed a move that missed its step by more than 0.05 ps. At ff_cold one sample's first step of 64 ps landed 0.062 ps short and the run gave no offset, although every sign and every move direction was right. The integrator that holds the skew lands within about 0.1% of each step, and the figure is read at the pins, so the check now allows 1% of the step. The ff_cold column above comes from the rerun with that check, in which the same sample reads 7.3 ps.
