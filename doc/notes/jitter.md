# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in a transient, so OPHID's integrated random jitter is an estimate. The model bench builds it at every corner from the extracted ring's impulse sensitivity, the `.noise` of the ring's devices at points of its cycle, the `.noise` of the ring's bias, and the loop model's transfer of each source to the output. It prints `rj_ps`, the largest of N = 12, 13, 18, 23 and 24, together with each source's share at that N. Its log says that the figure is an estimate. The code is in `model/noise.py` (the ngspice decks) and `model/jitter.py` (the arithmetic), and the bench calls both from `random_jitter` in `benches/model_bench.py`.

All jitter is given in seconds at the ring's output, integrated from 10 kHz to 25 MHz. The ideal output divider does not change it.

## Sources

| Source | Printed as | Simulated by | Reaches the output through |
|---|---|---|---|
| Reference, a 50 MHz crystal oscillator at −150 dBc/Hz at 10 kHz, falling 20 dB a decade to a −160 dBc/Hz floor | `rj_reference_ps` | the stated crystal, not simulated | H |
| The ring's own devices (inverters, starvers, stop switch, bank switches and holders) | `rj_ring_ps` | charge kicks on the extracted ring, and `.noise` at 16 points of its cycle | 1 − H |
| Tail: bias core, DAC, transconductor and their mirrors | `rj_tail_ps` | `.noise` of `ifix` at each N's preset | 1 − H |
| The ring's fixed share and bias mirrors: the bias block's `ib_ring` output, the tail diode and its half copy, the nMOS diode on `ifix`, and the pMOS bias pair on `pbias` | `rj_fixed_ps` | `.noise` of `ifix` and `pbias` at each N's preset | 1 − H |
| Pump and R, with the pump idle | `rj_pump_ps` | `.noise` of `ifix` | 1 − H |
| Integral relay and the DAC's ΣΔ | `rj_loop_ps` | the model's noiseless lock, 4000 cycles, second half | directly |

The sources add in power. The following are not in the figure: the feedback and output dividers and the output buffer, the PFD and the converter's devices, the pump's switched noise during the reset overlap, and supply noise.

## Ring

The ring runs inside the model's tail chain (bias block, idle pump, transconductor and DAC, as in the model's kick runs) at the band and preset of N = 24, with 200 steps a ring cycle. A first short run times the ring as the model's ring runs do (rises 3 to 11). From its eighth cycle on, 24 kicks of 2 fC, each a 10 ps triangle, go into node `n1`, one every 2 + 1.5/24 timed cycles, so that the kicks walk one and a half times through the cycle and still cover it when the timed period is 1% off. The bench stops with an error when the kicks leave a gap of more than 0.12 of the cycle. The same deck runs once with +2 fC and once with −2 fC, and half the difference of the `n1` rises is the kicks' effect alone, because both runs carry the same source breakpoints. A kick's edge delay is the change of that difference from the last rise before the kick to the last rise before the next kick, at least 0.9 cycles after it. Read at the first rise after a kick, the delay was up to 40% short for kicks just before a rise, and the second and third rises agreed within 1.4% (scratch run at tt on the extraction). The edge delay per charge lies between −0.91 and +1.10 ps/fC at tt and between −1.26 and +1.41 ps/fC at ss_hot.

The cycle before the first kick gives the voltages of `n1`, `n2` and `n3` at 16 equally spaced phases. At each phase a DC deck holds the three nodes at those voltages with sources and runs `.noise` of the current into `n1` from 10 kHz to 100 MHz. Only the devices of the first stage are kept, found in the extracted netlist by a drain or source on `n1`, `vp1`, `vn1`, `s1` or a plate of the first bank. Their white noise is taken at 100 MHz without the flicker term, and their flicker term at each frequency of the sweep. The stages are alike, so the three nodes give three times the first stage's power.

With h(τ) the edge delay per charge at phase τ and S_d(τ) the noise current of device d into `n1`, the white FM is c = 3·⟨h²·Σ S_d⟩/2 seconds per second, where ⟨⟩ is the mean over the cycle, and the flicker timing spectrum is 3·Σ_d ⟨h·√S_d,flicker(τ, f)⟩² / (2πf)². A device's flicker is slow against the cycle and flows into `n1` with one sign, so only the mean of its product with h survives, device by device.

Each operating point starts from the node voltages of a first one (`.nodeset` from a separate operating-point deck), because from scratch every one needed gmin stepping at about 6 s of CPU. KLU is off in the noise decks.

Every N uses the ring's figures from the N = 24 preset. The white FM is scaled by the ring current of N = 24 over that of the N, which is half the tail current plus the fixed share, because a ring's timing variance per second goes as 1/I. The flicker's relative frequency noise does not depend on the current, so it is used as it is. The presets of every N lie near mid-window, and their ring currents differ by 6% at tt.

## Bias

At each N's preset code, the same held chain gives `.noise` of `ifix` (the chain's `ib_ring` net) and of `pbias`, and its operating point at the code and at ±64 codes. The ring's frequency follows `ifix` at Kvco,I / (dV_ifix/dI_tail), with Kvco,I from the model's ring fit at that N's band and preset. The devices on `pbias` move only the pMOS starvers, so their voltage noise is taken at half that sensitivity, over dV_pbias/dV_ifix. Each device's share of the `ifix` noise is sorted by its instance into the tail, fixed-share and pump lines. The ring's bias diodes are stacks of units in series, so the sorting follows each stack through its inner nets and puts every unit in its diode's line.

## Loop

A reference tone reads H to a few percent, which cannot resolve 1 − H far below the loop's corner, where flicker matters most. Read that way, |1 − H| at 10 kHz came out near 0.05 instead of 0.001, and `rj_ps` read 50 ps at tt instead of 26 ps. The bench therefore runs each N's locked loop for 2^18 cycles with the bandwidth rows' in-lock noise (white FM of 6.5e-16 s and the crystal floor's 0.225 ps) and two sets of 17 tones, from 10 kHz to 22 MHz:

- 1 ps phase tones on the reference, which give H at their own bins;
- timing tones on the ring, each 7% above a reference tone, which give 1 − H at their own bins.

A ring tone's size is 1 ps over a proportional-only guess of |1 − H|, up to 1 ns, so that each leaves about 1 ps or less at the output. The reference goes through |H| and every other source through |1 − H|, each interpolated as a power law between its tones. The bench uses the loop at each N's own band and preset, as the calibration picks them.

The ring tones show a loop that acts almost as a proportional one from about 20 kHz to its corner. At tt and N = 12 |1 − H| is 0.001 at 11 kHz, 0.013 at 43 kHz and 0.082 at 160 kHz, which rises about as f, not as f². A relay of step d = 1/256 of a DAC step in 6 ps of in-lock error has an effective β of about 0.002 to 0.003, a third of the designed 0.0069, and the proportional gain in lock is 1.22 times the trim's at tt, so the integral path takes over only below about 80 kHz, against about 270 kHz at the design point. The flicker of the ring and its bias is then suppressed far less than by the designed type-II loop. With the larger in-lock error that the estimated noise itself gives, the relay's gain would fall further, so the figure is optimistic in that respect.

## Results

The figures below come from `signoff sim --samples 0 signoff/ophid.toml model --corner C` on commit 5e1073d with this change, on the extracted ring with the other blocks as schematics, with one ngspice at a time (`OPHID_WORKERS=1`) on a machine shared with other runs. All are in ps rms from 10 kHz to 25 MHz at the worst N.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `rj_ps` | 26.33 | 21.15 | 35.72 |
| worst N (`rj_n`) | 12 | 12 | 12 |
| `rj_reference_ps` | 0.08 | 0.08 | 0.08 |
| `rj_ring_ps` | 3.11 | 3.05 | 3.45 |
| `rj_tail_ps` | 6.22 | 6.09 | 7.62 |
| `rj_fixed_ps` | 25.35 | 19.98 | 34.67 |
| `rj_pump_ps` | 0.63 | 0.63 | 0.75 |
| `rj_loop_ps` | 1.37 | 1.15 | 1.75 |
| Ring's white FM at the N = 24 preset (dBc/Hz at 1 MHz) | −100.9 | −98.9 | −102.3 |
| CPU of the estimate (s) | 264 | 279 | 262 |

The specification's 15 ps is missed at every corner, and so is the stretch target of 12 ps. Against the jitter budget in the architecture, the ring, the pump and R, the relay and ΣΔ, and the reference lie inside their lines, and the tail line is over its 4.5 ps by 1.6 to 3.1 ps. The ring's fixed share, which the budget has no line for, takes nearly all of the total. Without it the total would be 7 to 9 ps. N = 12 is the worst N at every corner, and N = 23 and 24 the best, by 5 to 7 ps.

The estimate adds 262 to 279 s of CPU a corner, of which the two kicked transients take about 190 s. With two or more workers they run side by side.

The plot shows the spectrum at the output by source at the worst corner and N (ff_cold, N = 12, from the run in the table).

![Estimated phase noise by source](../phase_noise.png)

## Design failures

### The ring's fixed share sets the jitter

The fixed share dominates at every N and corner. Its noise is the voltage noise of the one 5/0.3 µm nMOS diode on `ifix` (93% of the `ifix` noise at 10 kHz at tt), with the pMOS pair on `pbias` next, and that voltage drives the gates of all 60 starvers. The relative noise of the whole starving current is therefore that of one short device. At tt its Si/I² is about −131 dB/Hz at 1 MHz, or −138 dB/Hz as s²·Si/I² with s ≈ 0.4 at the N = 24 preset, where the tail budget allows −150 dB/Hz. The tail-noise testbench does not see it, because it measures only the current into the tail pin. The fix belongs to the ring's bias (a diode and `pbias` pair of much larger area and length, or a filtered gate that leaves the proportional path's bandwidth alone) and is not made here, because the estimate changes no circuit of the loop. The ring's bias diodes have since been rebuilt as stacks of 64 starver units, which lowers the starving current's noise by 13 to 14 dB at 0.1 MHz (see the ring notes). The figures in this note come from before that change.

### Reference tones could not resolve 1 − H

The first version of the estimate took 1 − H from reference tones and gave 50.0 ps at tt (N = 12), almost all of it from flicker below 100 kHz, where a few percent of error in H was taken as 1 − H. A second version took H as 1 − (1 − H) from the ring tones alone, which put a notch near 4 MHz and read the reference 0.3 ps instead of 0.1 ps, because the two transfers of the sampled loop do not add to one exactly. Both transfers now come from their own tones in one run.

### Kicks that stayed at one phase

The first runs spaced the kicks by 2 + 1/24 cycles of the nominal period, 1/(N·50 MHz). At ss_hot the ring in the chain ran 849 ps against 833 ps, so each kick came 0.004 of a cycle later than the one before instead of 0.042, and all 24 kicks landed within a tenth of the cycle. The sensitivity read −0.60 to −0.07 ps/fC, and the ring's white FM came out 7 dB low (model bench, ss_hot, extracted ring). The kicks were then spaced by 2 + 1/24 cycles of the ring's own period, timed from its rises 3 to 11. The ring still slows by about 0.3% after that at ss_hot, so the kicks covered only 0.85 of the cycle, and the new gap check stopped the bench (model bench, ss_hot, extracted ring). A walk of 1.5 cycles in 24 kicks covers the cycle for any timing error up to about 1%.

### Port nodes of the ring

`v(xvco.ifix)` is not a node of the chain, because `ifix` is a port of the ring and takes the name of the chain's net (`ib_ring`). Internal nodes such as `xvco.pbias` and `xvco.n1` keep their hierarchical names in the extraction.
