# Pump and proportional path notes

The pump's current flows through R = 10 kΩ (`res_high_po`) in parallel with Cr = 0.32 pF (MIM) between `vprop` and `vcm`, and the transconductor's input sits on both nodes. The ripple pole is R times the whole capacitance on `vprop`, the transconductor's input included, and must stay at or below 5 ns. Between PFD pulses `vprop` must decay to `vcm` as one pulse, because anything else on it moves the ring within the reference cycle.

## Steering switches

Each side steers its sources between `vprop` and the dump at `vcm` through a pair of switches, 6 µm pfets on the up side and 3 µm nfets on the dn side. The PFD drives all four gates directly. The up switch into `vprop` takes `upb` and its dump switch takes `up`, one inverter later. The dn switch out of `vprop` takes `dn` and its dump switch `dnb`, one inverter later. A dump switch therefore opens only after its side's `vprop` switch has closed, and closes again after the `vprop` switch has opened, so the drain node of the sources never floats while the `vprop` switch turns on. The `ndn` node has only about 35 fF, and when its dump opened first it fell by 360 mV and took its charge back from `vprop` (see the PFD notes).

The up switch's source sits at about 1.21 V with its n-well at vdd, so it conducts only once `upb` is below about 0.46 V, and the dn switch only once `dn` is above about 1.3 V. The switches therefore see only the flat part of each pulse, and each side's charge at zero skew is half to two thirds of Icp times the overlap of `up` and `dn` (`pfd_cp.up_form_pct` and `dn_form_pct`).

## Testbenches

The `cp` testbench measures the pump's currents on a copy whose `vprop` is forced, and drives a second copy with a 1 ns up pulse at 5 ns and a 1 ns dn pulse at 35 ns. That copy carries the real transconductor, whose output is loaded with the DAC at mid-code and the stopped ring's tail input, and takes its bias from the bias block. The ripple pole is the time that `vprop` − `vcm` takes to fall from 60% to 60%/e of its peak, after each pulse, and the larger of the two is printed.

The `cp_t2d` testbench runs the PFD, the pump at code 40 with its transconductor, and the converter at N = 24 and m = 11, all on one bias block. `ref` and `fb` come through `sky130_fd_sc_hd__buf_4` cells at 50 MHz. `fb` is on time for the first two edges, as in lock, and then 300 ps late, so that the converter charges, counts and clears in every later cycle, and the converter's clock is a 1.2 GHz source through the same buffer. The converter reads a count of 2 with the up sign and no overrange at tt, against 2.1 expected for m = 11. The ring is stopped and its clock comes from the source, and the supply is ideal, so coupling through the ring's own activity or the supply is not covered.

The `pfd_cp` testbench runs the PFD, the pump at the loop code 38 and its transconductor on one bias block with the converter as the load, sweeps the skew from −300 to +300 ps and measures the charge of each side against the held current at the trim's hold code. Its figures and rows are described in the PFD notes.

Five ripple poles do not fit in a 20 ns cycle, so `vprop_rest_mv` compares the rest of each cycle with one decaying pulse. From one pole after the pulse ends to the next reference edge, `vprop` − `vcm` is compared with its own value at the start of that window decaying toward zero with the pole measured in the same run, and the largest difference over four cycles is printed. A standing offset, a jump at the falling edge of `ref` or a ripple in mid-cycle all appear in that difference.

| Figure | Meaning | Limit |
|---|---|---|
| `cp.mismatch_pct` | worst up/dn mismatch, codes 16, 40, 63, `vprop` − `vcm` = −0.3, 0, +0.3 V | 5% |
| `cp.ripple_pole_ns` | decay time of `vprop` − `vcm` after a 1 ns pulse | 5 ns |
| `cp_t2d.vprop_rest_mv` | largest difference from one decaying pulse between PFD pulses | a few mV |
| `cp_t2d.ripple_pole_ns` | the same decay time, after a 420 ps pulse in the full setting | 5 ns |
| `cp_t2d.vprop_pulse_mv` | peak of `vprop` − `vcm` after each pulse | none |
| `cp_t2d.lock_step_mv` | step on `vprop` − `vcm` 1 ns after a pulse with `fb` on time | none yet |

## Results

Schematic simulations with estimated wire loads. The `cp` figures come from `signoff sim signoff/ophid.toml cp` at each corner. The `cp_t2d` figures come from the same deck run by hand with the sign-off header of its corner, because the configuration had no `cp_t2d` bench yet. The `lock_step_mv` values at ss_hot and ff_cold come from scratch runs of the same on-time case, made before that case was added to the deck.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `cp.mismatch_pct` | 1.85 | 3.50 | 2.09 |
| `cp.ripple_pole_ns` | 3.36 | 4.59 | 2.52 |
| `cp.vprop_peak_mv` (1 ns at code 40) | 219.9 | 175.1 | 276.7 |
| `cp.vcm_kick_mv` | 6.53 | 6.38 | 8.36 |
| `cp_t2d.vprop_rest_mv` | 1.08 | 0.53 | 1.52 |
| `cp_t2d.ripple_pole_ns` | 3.22 | 4.50 | 2.38 |
| `cp_t2d.vprop_pulse_mv` | 92.8 | 77.7 | 115.9 |
| `cp_t2d.lock_step_mv` | −17.0 | −17.4 | −16.0 |

With the reworked PFD, the present pump and the reworked transconductor (`signoff sim signoff/ophid.toml cp_t2d --corner C`, schematic) the `cp_t2d` figures are the following. The `cp` testbench drives the pump from its own sources, so its figures do not change with the PFD.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `cp_t2d.vprop_rest_mv` | 0.51 | 0.43 | 0.67 |
| `cp_t2d.ripple_pole_ns` | 3.47 | 4.71 | 2.55 |
| `cp_t2d.vprop_pulse_mv` | 111.1 | 89.8 | 138.6 |
| `cp_t2d.lock_step_mv` | −4.4 | −6.2 | −3.2 |

## Ripple pole of 8.3 ns with the transconductor on `vprop`

With the transconductor on `vprop` instead of two 2/0.5 µm gates, the `cp` testbench at tt measured 8.3 ns after the up pulse and 4.8 ns after the dn pulse. The waveform was not one pole. `vprop` − `vcm` fell from 132 to 60 mV within 2 ns, stayed near 60 mV until 14 ns and then rang at about 100 MHz, and `vcm` rang by ±8 mV at the same frequency without settling (scratch run of the same deck). The vprop-side follower of the transconductor could not follow the pulse. Its feedback sink (160 µm² of gate, degenerated, L = 4 µm) is driven by a 10 µA level shifter, so its gate slews at about 7 mV/ns, and while it slewed the source of the 160/1 µm input device lagged and the input's gate-source capacitance held `vprop` up.

The vprop-side feedback sink is now a 20/0.5 µm device without degeneration, whose noise stays inside the follower loop, and the input pair is 40/0.5 µm. The output copy mirrors the vcm-side sink, which is unchanged, so the tail noise is unchanged. With the short sink alone (input pair kept at 160/1 µm) the decay rang at about 500 MHz, so the input pair had to shrink with it. Cr was then reduced from 0.5 to 0.32 pF, because 0.4 pF gave 5.65 ns at ss_hot, where R and C are both high. The transconductor's Gm rose from 146 to 152 µS at tt and its linearity error fell from 32.7 to 28.8% (`gm` testbench, tt), so the change cost no Gm.

## `vprop` held above `vcm` between pulses

In the first whole-PLL lock runs `vprop` stayed about 110 mV above `vcm` for the whole cycle at ss_hot and rippled in mid-cycle at tt and ff_cold. The `cp_t2d` testbench with the earlier pump and transconductor showed both effects. At tt `vprop` − `vcm` fell from its 54 mV peak to a shoulder of 30 to 35 mV that lasted until 8 ns after the pulse, then rippled with a 10 ns period to the next edge, and `vcm` oscillated by ±4 mV at the same period without decaying (`vprop_rest_mv` 17.9). At ss_hot the shoulder lasted longer and 5.3 mV was still left at the next reference edge (`vprop_rest_mv` 5.0).

The path was the transconductor, not the converter or the bias. The slow vprop-side follower held `vprop` up through the input device's gate, as in the ripple-pole failure above, and the equally large vcm-side input gate, bootstrapped only by a slow follower loop, made the vcm buffer ring. The bias lines moved by less than 1 mV at the pulses and at the converter's close and clear, and nothing of it could be seen on `vprop`. The same change that fixed the ripple pole removed the path, and the testbench now reads 1.08 mV at tt and 0.53 mV at ss_hot. The jump of `vprop` at the falling edge of `ref` that the lock runs showed at tt and ff_cold did not appear in this testbench with either version of the blocks, so its source, if it is still there, lies outside the pump, the transconductor, the converter and the bias (the dividers, the ring or the supply).

## Up/dn mismatch under the mismatch models

The first run of `pump_mismatch_samples` (`signoff sim signoff/ophid.toml cp --corner tt --samples 10`, 10 fixed-seed samples) read 2.4 to 11.5%, with 7 samples over the 5% limit. The kit's mismatch models draw one offset per device instance, scaled by 1/sqrt(W·L·mult), and every source array and bias mirror was written with `m` alone, so a 32-unit bit matched like a single 1/2 µm unit. Every multiplied device now also carries `mult`, as the layout will draw them (separate units, common-centroid for each bit against its diode), and the same run read 1.9 to 4.7%.

Most of what remained came from the two devices that only the up path passes through, the nMOS copy `XMbm` and the pMOS diode `XMbp`, because `XMbn` divides out of the up/dn ratio. Both went from 4 to 16 units, which costs 42 µA of bias current, and the run read 1.8 to 3.5%.

The forced pump in the `cp` testbench was still fed 10 µA after the bias block's pump output moved to 14 µA, so its rows were measured at a 2.5 µA LSB. With the testbench at 14 µA the full scale is 220 µA, and at ss_hot with `vprop` 0.3 V above `vcm` (about 0.55 V left for the pfet sources and the up switch) the up current at code 63 fell to 185 µA against 217 µA down, a mismatch of 16.0%. Doubling the width of the up units (8/2 µm, with the diode at 7.8/2 µm) gave 9.0%, and widening the up switches from 3 to 6 µm gave 1.0% at that point. The worst case at ss_hot is now code 63 with `vprop` 0.3 V below `vcm` (3.98%), where the dn side runs short of headroom.

Schematic simulations with estimated wire loads, testbench at 14 µA. The nominal figures come from `signoff sim signoff/ophid.toml cp --corner C --samples 0` and `cp_t2d` in the same way, and the tt column of `cp` from the nominal run of the sample command.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `cp.mismatch_pct` | 2.37 | 3.98 | 1.82 |
| `cp.ripple_pole_ns` | 3.51 | 4.75 | 2.57 |
| `cp.icp_up_ua`, `cp.icp_dn_ua` at code 40 | 140.4, 139.2 | 140.9, 138.4 | 140.3, 140.1 |
| `cp_t2d.ripple_pole_ns` | 3.26 | 4.58 | 2.45 |
| `cp_t2d.vprop_rest_mv` | 1.14 | 0.72 | 1.82 |
| `cp_t2d.lock_step_mv` | −25.4 | −26.4 | −23.5 |

| Run at tt, 10 samples | `cp.mismatch_pct` | sigma |
|---|---|---|
| first sizes, testbench at 10 µA | 2.4 to 11.5 | 2.8 |
| `mult` declared, testbench at 10 µA | 1.9 to 4.7 | 0.95 |
| 16-unit bias copy and diode, testbench at 10 µA | 1.8 to 3.5 | 0.62 |
| present sizes, testbench at 14 µA | 1.3 to 3.8 | 0.99 |

At tt the up current is now about 1% above the dn current at zero offset (140.4 against 139.2 µA at code 40). The 2.5% lift that the narrower diode gives was set for the 3 µm up switch and is now slightly too large. The dn switch is still 3 µm and sets the worst case at −0.3 V.

The step that a reset pulse leaves on `vprop` in lock (`lock_step_mv`) read −25.5 mV at tt and −26.4 mV at ss_hot with the 16-unit bias and the first up units and switch, and reads the same with the present sizes, so the wider up path added no net charge. The −17 mV in the open items below was measured with the pump at 10 µA.

## Open items

The transconductor's output current still lags `vprop`. After a 1 ns dn pulse its minimum came about 9 ns after the pulse in a scratch run at tt, because the vcm-side sink and the output copy (about 3 pF of gate on `y2`) were driven down by the 10 µA level shifter. Tripling that current made the fall faster but added ringing, because the follower loop had two slow poles. The transconductor now drives those gates from `x2` directly and no longer rings, but its output still lags a fast kick by 3.2 to 5.1 ns to half its peak (`gm` testbench, see `gm.md`). This puts a delay in the proportional path that the loop model does not have yet.

With `ref` and `fb` together, as in lock, the former PFD left a negative step of 17 to 26 mV on `vprop` after every reset pulse, because `upb` fell only to about 0.65 V and the up switch into `vprop` barely turned on. With the present PFD `upb` reaches the rail and `lock_step_mv` reads −4.4 mV at tt, −6.2 mV at ss_hot and −3.2 mV at ff_cold (`cp_t2d`, schematic). What is left comes from the up side forming less charge than the dn side at zero skew (`pfd_cp.balance_pct`, see the PFD notes).

## vcm buffer loop

The `local_loops` command bench opens the buffer's loop at the gate of its feedback input XMvc and measures it with `.ac` in the chip's chain, with the pump idle and with up or dn held at code 9 (see `gm.md` for the method). The Miller capacitor and the zero-nulling resistor need no change.

| Figure (`local_loops`) | tt | ss_hot | ff_cold |
|---|---|---|---|
| `vcm_buffer_margin_deg` | 80.6 | 80.4 | 80.9 |
| `vcm_buffer_crossover_mhz` | 11.1 | 7.4 | 16.3 |
| `vcm_buffer_gain_margin_db` | 45.2 | 47.6 | 43.1 |

## `vprop` rest error at ff_cold after the PFD rework

With the reworked PFD the up side delivers its full charge, and the 300 ps pulse of `cp_t2d` at ff_cold peaks at 140 mV against 116 mV before. With the transconductor before its follower-loop rework `vprop_rest_mv` then read 3.16 mV at ff_cold against its 3 mV limit. In a hand run of the same deck `vcm` rose by 4.4 mV within 1 ns of the pulse's end and rang back with a period of about 10 ns. A faster `up` inverter (8 µm nfet) and a weaker `upb` pull-up left the figure at 3.17 and 3.19 mV. A 3/3 µm `dnb` inverter, which lets `ndn` take back from `vcm` about the charge that `nup` gives to it after an up pulse, read 2.85 mV but moved the pump's zero 7 to 9 ps later. With the reworked transconductor the 6/3 µm `dnb` inverter reads 0.67 mV at ff_cold, so it was kept.

## ngspice stopped at the end of the `cp` run

With the loaded pump running to 82 ns the transient always failed at its final time point ("timestep too small", time = tstop) and voided the run, and a stop at 81.9 ns failed in the same way. A stop at 60 or 62 ns ended cleanly, so the dn pulse was moved from 45 to 35 ns and the run stops at 62 ns.

## Planted fault of a model row

The sign-off's `pump_up_bit2_short` fault (`tests/faults/pump_up_bit2_short.patch`) draws bit 2 of the up array with two units instead of four. The trim holds the pump at code 4, bit 2 alone, so the held up current is half and the counted Kprop about a quarter low (2.70 against 3.56 MHz/µA, model bench at tt on commit 0a6502b with the patch applied, schematic fits). The trim then writes a pump code about a third high, and the loop, whose codes use bit 2 only in part, runs fast. In that run the patched pump gives `bw_high_mhz` 3.35 and `bw_low_mhz` 3.13 against 2.46 and 2.11 without it, so the `bandwidth_high` row catches it. The sign-off reruns the model bench at every corner for it.

Two slips of the PFD were tried first and were not kept as the planted fault, because they left the pump with no charge near zero instead of a steeper one. With the pfets of the first output gates (`pu` and `pd`) at 1 µm or 3 µm instead of 6 µm, the late side's pulse never formed, and `pfd_cp` at tt read a charge of zero from −20 to +20 ps (`slope_20` 0.00), a dead zone. The model bench was not run on either.
