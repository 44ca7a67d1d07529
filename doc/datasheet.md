# OPHID datasheet

OPHID is the core-clock PLL of a many-core accelerator on SKY130. It multiplies a 50 MHz reference by N = 12 to 24 in a three-stage current-starved ring, so the ring runs from 600 MHz to 1.2 GHz, and an output divider of 1, 2, 4 or 8 gives core clocks from 75 MHz to 1.2 GHz. The loop is a hybrid. An analog proportional path (tri-state PFD, charge pump into a poly resistor, transconductor into the ring's tail) sets the bandwidth, and a digital integral path (a charge-pump time-to-digital converter and logic clocked by the reference) holds the frequency in the word of an 11-bit tail-current DAC. The loop has no large capacitor. After reset it searches the band, trims its own loop gain and locks without help from software.

Every figure below names the run that made it and says whether it comes from the model, the schematic (transistor-level SPICE with estimated wire loads) or the extracted layout. The ring is drawn, so every transistor bench runs the ring's capacitance extraction beside the schematics of the other blocks ("extracted ring").

## Block diagram

```
 ref ──┬──────────────┐
       │            ┌─▼──┐ up/dn ┌────┐ vprop ┌────┐ iprop
       │     fb ───►│pfd ├──┬───►│ cp ├──────►│ gm ├──────┐
       │            └────┘  │    └────┘       └────┘      ▼ tail ┌─────┐ clk  ┌─────────┐ ┌────────┐
       │                    │    ┌─────┐ cnt,sign ┌─────┐ ┌────┐ │ vco ├──┬──►│ postdiv ├►│ outbuf ├► clk_out
       │                    └───►│ t2d ├─────────►│logic├►│idac├►│     │  │   └─────────┘ └────────┘
       │                clk ────►│     │          │     │ └────┘ └──▲──┘  │
       └────────────────────────►└─────┘  ratio   │     ├─ band ─────┘     │
                                                  │     ├─ icp, n, sync ...│
              fb ◄──────────── fbdiv ◄────────────┴─────┘◄─────────────────┘ clk
```

| Block | Function |
|---|---|
| bias | beta multiplier with start-up, temperature-compensated copies for the pump, transconductor, DAC, converter and ring |
| pfd | tri-state phase detector with a reset pulse under 150 ps, a clear and two holds for the trim |
| cp | 6-bit current-steering pump (3.5 µA a code) into 9.6 kΩ and 0.32 pF, with a buffered `vcm` |
| gm | transconductor from `vprop − vcm` to a current pulse in the ring's tail |
| idac | 11-bit tail-current DAC, segmented, with a ΣΔ of the word's fraction |
| vco | three current-starved stages with a binary 5-bit MIM bank, drawn (113.6 × 81.5 µm) |
| t2d | charge-pump time-to-digital converter: 10-bit count of ring cycles, sign and overrange |
| fbdiv | divide by N = 12 to 31, with a phase reset to the reference |
| postdiv, outbuf | output divider of 1, 2, 4 or 8 and the output buffer into 50 fF |
| logic | sequencer, band search, gain trim, integral filter, lock detection and the APB register block (SystemVerilog, clocked by `ref`) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.71 | 1.8 | 1.89 | V |
| Junction temperature | −40 | 27 | 125 | °C |
| Reference frequency | | 50 | | MHz |
| Feedback division N | 12 | | 24 | |
| Ring frequency, locked | 600 | | 1200 | MHz |
| Output frequency (`post` = 0 to 3) | 75 | | 1200 | MHz |
| Output load | | 50 | | fF |
| Supply noise on `vdd`, white, 10 kHz to 25 MHz | | | 1 | mV rms |

The reference is assumed to be a 50 MHz crystal oscillator at −150 dBc/Hz at 10 kHz with a −160 dBc/Hz floor. Process corners are judged at tt (1.8 V, 27 °C), ss_hot (1.71 V, 125 °C, passives high) and ff_cold (1.89 V, −40 °C, passives low).

## Ports

The analog top level (`spice/ophid.spice`) takes its codes and controls from the logic.

| Port | Direction | Function |
|---|---|---|
| `ref` | in | 50 MHz reference |
| `clk_out` | out | core clock into 50 fF |
| `dac0` to `dac10` | in | tail DAC word |
| `band0` to `band4` | in | ring band, 0 is fastest |
| `icp0` to `icp5` | in | pump code |
| `ratio0` to `ratio4` | in | converter discharge ratio m |
| `n0` to `n4` | in | feedback division N |
| `sync`, `cal`, `t2d_clr`, `pfd_clr`, `hold_up`, `hold_dn`, `gm_fast`, `ring_en`, `bias_en` | in | sequencer controls |
| `sel0`, `sel1`, `oe` | in | output division and output enable |
| `cnt0` to `cnt9`, `sign`, `ovr` | out | converter result |
| `fb`, `vprop`, `vcm` | out | observation only |
| `vdd`, `vss` | supply | 1.8 V and ground |

The logic (`rtl/ophid_logic.sv`) connects to the SoC as follows.

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk`, `rst_n` | in | 1 | `ref` and the asynchronous reset |
| `psel`, `penable`, `pwrite`, `paddr[4:2]`, `pwdata` | in | 1, 1, 1, 3, 32 | APB |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | APB |
| `cnt`, `sign`, `ovr` | in | 10, 1, 1 | converter result from the analog top level |
| `dac`, `band`, `icp`, `ratio`, `n`, `sel` | out | 11, 5, 6, 5, 5, 2 | codes to the analog top level |
| `oe`, `sync`, `pfd_clr`, `t2d_clr`, `cal`, `ring_en`, `bias_en`, `hold_up`, `hold_dn`, `gm_fast` | out | 1 | block controls |
| `locked`, `lol`, `word` | out | 1, 1, 19 | live lock, live loss of lock and the filter word |

## Registers

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | ctrl | 0 | `enable` | RW | 1 |
| | | 1 | `standby` | RW | 0 |
| | | 2 | `recal`, starts a calibration, reads 0 | W | 0 |
| | | 3 | `out_en` | RW | 1 |
| | | 4 | `override` of the codes | RW | 0 (`PRESET`) |
| 0x04 | conf | 4:0 | `n`, 12 to 24 | RW | 24 |
| | | 9:8 | `post`, output divided by 2^post | RW | 0 |
| 0x08 | status | 0 | `locked` | R | 0 |
| | | 1 | `cal_done` | R | 0 |
| | | 2 | `cal_fail` | R | 0 |
| | | 3 | `n_refused` | R | 0 |
| | | 4 | `lol`, sticky, cleared by writing 1 | R, W1C | 0 |
| | | 12:8 | `state` of the sequencer | R | 0 |
| | | 17:16 | failures in a row | R | 0 |
| | | 31:24 | `losses` of lock since reset, held at 255 | R | 0 |
| 0x0C | codes | 4:0, 10:5, 15:11, 26:16, 29:27 | `band`, `icp`, `ratio`, `integ`, `ki` | R, W in override | 16, 32, 16, 1024, 2 |

The register map, the sequence and the lock rules are described in full in `doc/notes/logic.md`.

## Operation

After reset the logic enables the bias, waits 2 µs and starts the ring. It searches the band by counting ring cycles against 16·N reference cycles, presets the DAC word, measures the ring's DAC gain and its proportional gain with the pump held, writes the pump code, the converter's ratio m and the integral shift Ki, resets the divider's phase and closes the loop. The cold lock takes about 13.6 to 13.8 µs (model bench, every corner). Lock is declared after 64 results in a row with a count of 0. The output gate stays closed until then.

A supply or temperature step that moves the ring by a few percent slews the loop without a new calibration, and the gate stays open while the word is within ±5% of frequency of its last locked value. You can read every loss of lock in `status.losses`, even one that has already ended.

## Results

The table below gives every row of the specification with its worst corner, figure, limit and margin. It is generated by `doc/datasheet_rows.py` from the sign-off reports of the CI try on commit 5e1073d (a clean clone, `CI=true bash .ci/run`, which ended in `SIGNOFF OPEN ophid` and `SIGNOFF PASS vco`). "pass" and "fail" are the sign-off's own verdicts, and every row that fails is listed with its reason in `signoff/pending`. "Transistors" means the whole PLL or the tail chain in SPICE, with the extracted ring and the other blocks' schematics. The rows `jitter`, `static_phase_error`, `setup_slack`, `hold_slack` and `route_violations` had no bench in that commit, and the second table gives them from their own runs. The flow bench is not in the sign-off's configuration yet (see `doc/notes/flow.md`), so its three rows stay on `signoff/pending`. No whole CI has run on the final commit yet, so this table has not been regenerated. Rows that the later commits move are given from their own runs in the second table and in the sections below: the lock rows from the loop bench on commit 4b888f7 at every corner, and the model rows and the jitter from the model bench on the same commit.

<!-- generated by doc/datasheet_rows.py from the sign-off reports of the CI try on commit 5e1073d -->
| Row | Status | Worst figure | At | Limit | Margin | Source |
|---|---|---|---|---|---|---|
| `ophid:lock_tt` | pass | 82.76 ps | tt | ≤ 100 | +17.2 | transistors |
| `ophid:lock` | pass | 82.76 ps | tt | ≤ 100 | +17.2 | transistors |
| `ophid:lock_step` | pass | 1297 ps | ss_hot | ≥ 1000 | +297 | transistors |
| `ophid:model_agreement` | pass | 8.382 % | tt | ≤ 20 | +11.6 | model against transistors |
| `ophid:range_low` | pass | 63.26 MHz | ff_cold | ≤ 75 | +11.7 | transistors |
| `ophid:range_high` | pass | 1296 MHz | ff_cold | ≥ 1200 | +95.6 | transistors |
| `ophid:band_overlap` | pass | 50.25 % | ss_hot | ≥ 10 | +40.3 | transistors |
| `ophid:relock` | pass | 1.28 us | ss_hot | ≤ 2 | +0.72 | model |
| `ophid:cold_lock` | pass | 13.8 us | tt | ≤ 30 | +16.2 | model |
| `ophid:bandwidth_low` | pass | 1.91 MHz | ff_cold | ≥ 1.5 | +0.41 | model |
| `ophid:bandwidth_high` | pass | 2.64 MHz | ss_hot | ≤ 3 | +0.36 | model |
| `ophid:peaking` | pass | 1.104 dB | ff_cold | ≤ 2 | +0.896 | model |
| `ophid:jitter` | fail | 3 of 3 runs gave no value: at tt, no line 'rj_ps = number' was printed (only: bw_low_mhz,  |  |  |  | model |
| `ophid:ref_spur` | pass | -41.65 dBc | ff_cold | ≤ -32 | +9.65 | transistors |
| `ophid:static_phase_error` | fail | there is no [[bench]] named spe yet |  |  |  | transistors |
| `ophid:power` | pass | 6.046 mW | tt | ≤ 24 | +18 | transistors |
| `ophid:logic_bench` | pass | 0 | tt | ≤ 0 | +0 | RTL |
| `ophid:logic_reset` | pass | 0 | tt | ≤ 0 | +0 | RTL |
| `ophid:setup_slack` | fail | there is no [[bench]] named flow yet |  |  |  | routed netlist |
| `ophid:hold_slack` | fail | there is no [[bench]] named flow yet |  |  |  | routed netlist |
| `ophid:route_violations` | fail | there is no [[bench]] named flow yet |  |  |  | routed layout |
| `ophid:t2d_monotonic` | pass | 1 | tt | ≥ 1 | +0 | schematic |
| `ophid:t2d_done` | pass | 13.67 ns | ss_hot | ≤ 15 | +1.33 | schematic |
| `ophid:t2d_ovr` | pass | 1 | tt | ≥ 1 | +0 | schematic |
| `ophid:t2d_lost_fb` | pass | 0 | tt | ≤ 0 | +0 | schematic |
| `ophid:t2d_sign` | pass | 1 | tt | ≥ 1 | +0 | schematic |
| `ophid:tail_noise` | pass | -150.1 dB/Hz | ss_hot | ≤ -150 | +0.141 | schematic .noise |
| `ophid:bias_drift` | pass | 2.063 % | ss_hot | ≤ 5 | +2.94 | schematic |
| `ophid:ring_drift` | pass | 8.635 % | ff_cold | ≤ 12 | +3.37 | schematic |
| `ophid:ring_top` | fail | 1481 MHz | ss_hot | ≥ 1500 | -18.9 | extracted layout |
| `ophid:ring_bottom` | pass | 440.7 MHz | ff_cold | ≤ 500 | +59.3 | extracted layout |
| `ophid:pfd_reset` | pass | 146.9 ps | ss_hot | ≤ 150 | +3.09 | schematic |
| `ophid:pump_mismatch` | pass | 3.98 % | ss_hot | ≤ 5 | +1.02 | schematic |
| `ophid:ripple_pole` | pass | 4.612 ns | ss_hot | ≤ 5 | +0.388 | schematic |
| `ophid:ripple_pole_lock` | pass | 4.71 ns | ss_hot | ≤ 5 | +0.29 | schematic |
| `ophid:vprop_rest` | pass | 0.6693 mV | ff_cold | ≤ 3 | +2.33 | schematic |
| `ophid:pfd_hold` | pass | 1 | tt | ≥ 1 | +0 | schematic |
| `ophid:gm_settle` | pass | 0.998 us | ss_hot | ≤ 2 | +1 | schematic |
| `ophid:pump_mismatch_samples` | pass | 3.191 % | tt sample 9 | ≤ 5 | +1.81 | schematic |
| `ophid:pump_slope` | fail | 2.531 | tt | ≤ 1.25 | -1.28 | schematic |
| `ophid:pump_slope_min` | fail | 0.2947 | tt | ≥ 0.8 | -0.505 | schematic |
| `ophid:pump_zero_ps` | pass | 14.85 ps | ss_hot | -20 to 20 | +5.15 | schematic |
| `ophid:pump_balance` | fail | 25.91 % | ss_hot | ≤ 20 | -5.91 | schematic |
| `ophid:pump_slope_samples` | fail | 3.724 | tt sample 2 | ≤ 1.25 | -2.47 | schematic |
| `ophid:pump_slope_min_samples` | fail | -0.6633 | tt sample 3 | ≥ 0.8 | -1.46 | schematic |
| `ophid:pump_zero_ps_samples` | pass | 14.19 ps | tt sample 2 | -20 to 20 | +5.81 | schematic |
| `ophid:pump_balance_samples` | fail | 31.76 % | tt sample 10 | ≤ 20 | -11.8 | schematic |
| `ophid:dac_monotonic_samples` | pass | 1 | tt sample 1 | ≥ 1 | +0 | schematic |
| `ophid:gm_linearity` | pass | 5.467 % | ss_hot | ≤ 10 | +4.53 | schematic |
| `ophid:gm_tail_ring` | pass | 33.2 nA | ss_hot | ≤ 100 | +66.8 | schematic |
| `ophid:gm_margin` | pass | 56.44 deg | ss_hot | ≥ 45 | +11.4 | schematic .ac |
| `ophid:gm_gain_margin` | pass | 7.724 dB | ss_hot | ≥ 6 | +1.72 | schematic .ac |
| `ophid:vcm_buffer_margin` | pass | 80.41 deg | ss_hot | ≥ 45 | +35.4 | schematic .ac |
| `ophid:bias_ctat_margin` | pass | 67.67 deg | ff_cold | ≥ 45 | +22.7 | schematic .ac |
| `ophid:bias_core_gain` | pass | -5.454 dB | ff_cold | ≤ -3 | +2.45 | schematic .ac |
| `ophid:dac_monotonic` | pass | 1 | tt | ≥ 1 | +0 | schematic |
| `ophid:fbdiv_fmax` | pass | 1 | tt | ≥ 1 | +0 | schematic |
| `ophid:outbuf_rise` | pass | 81.17 ps | ss_hot | ≤ 100 | +18.8 | schematic |
| `ophid:outbuf_fall` | pass | 71.89 ps | ss_hot | ≤ 100 | +28.1 | schematic |
| `ophid:postdiv_runt` | pass | 411.6 ps | ss_hot | ≥ 400 | +11.6 | schematic |
| `ophid:lock_count` | pass | 0 | tt | ≤ 0 | +0 | transistors |
| `ophid:lock_sign` | pass | 0 | tt | ≤ 0 | +0 | transistors |
| `ophid:lock_tail_ring` | pass | 13.51 nA | ff_cold | ≤ 100 | +86.5 | transistors |
| `ophid:drift_room_low` | fail | -27.74 % | ff_cold | ≥ 0 | -27.7 | transistors |
| `ophid:drift_room_high` | fail | -27.9 % | ff_cold | ≥ 0 | -27.9 | transistors |
| `vco:ring_top` | pass | 1422 MHz | ss_hot | ≥ 1200 | +222 | extracted layout |
| `vco:ring_bottom` | pass | 504.1 MHz | ff_cold | ≤ 600 | +95.9 | extracted layout |
| `vco:ring_overlap` | pass | 48.19 % | ss_hot | ≥ 10 | +38.2 | extracted layout |

The benches added after that run, and their rows, from their own runs:

| Row | Status | Worst figure | At | Limit | Margin | Run |
|---|---|---|---|---|---|---|
| `ophid:static_phase_error` | pass | mean + 3σ 20.9 ps | ss_hot, 16 samples | −120 to 120 | +99 | spe bench, `signoff sim --samples 16`, schematic |
| `ophid:jitter` | fail | 35.1 ps | ff_cold, N = 12 | ≤ 15 | −20.1 | model bench on commit 4b888f7 with every budgeted source, the supply at 1 mV rms among them (30.9, 31.8 and 35.1 ps at tt, ss_hot and ff_cold), extracted ring kicks, block .noise and edge noise (model) |
| `ophid:setup_slack` | met, not in CI | 0.178 ns | slow Liberty, 5% derate | ≥ 0 | +0.178 | flow bench run directly, routed netlist |
| `ophid:hold_slack` | met, not in CI | 0.143 ns | fast Liberty, 5% derate | ≥ 0 | +0.143 | flow bench run directly, routed netlist |
| `ophid:route_violations` | met, not in CI | 0 | | ≤ 0 | 0 | flow bench run directly, routed layout |

Rows that are not met, and the parts of the specification that are not built, are listed in `signoff/pending` with their best figures. Each block's testbench was also run at four crossed corners (slow and cold, fast and hot at 1.71 V, and the passives against the transistors). The transconductor's linearity and the output divider's shortest pulse miss there, as `doc/crossings.md` describes.

## Supply pushing

The ring is not regulated, so its frequency follows the supply. At a fixed band and code the range bench measures 933 to 1354 MHz/V at the worst of bands 0, 15 and 31 (range bench, CI try on commit 5e1073d, extracted ring), about 11 to 16% over the 1.71 to 1.89 V range. The model bench measures the pushing itself at the N = 24 preset from two short runs of the extracted ring at vdd ± 5 mV, and the jitter estimate carries the rail of the operating conditions, 1 mV rms of white noise from 10 kHz to 25 MHz, through that pushing and the loop's 1 − H to the output. Inside the loop bandwidth (about 2 MHz) the loop tracks the supply, and above it the noise reaches the output almost unfiltered. At that rail the supply gives 11.5 to 24.7 ps rms of the estimate on its own (model bench at tt, ss_hot and ff_cold, runs on commits 3f6b49e and 763edaf, extracted ring), against its 3 ps share of the jitter budget, so the jitter row is not met at the stated rail (see `signoff/pending`). Meeting it at a 1 mV rail needs about 18 dB of supply rejection for the ring up to 25 MHz, for example a local regulator, which OPHID does not have yet. A supply step of 50 mV moves the ring by about 5%, which the loop treats as a slew without recalibration.

## Plots

![Tuning curves of the drawn ring, bands 0 to 31 over the guard window at ss_hot, tt and ff_cold (range testbench, CI try on commit 5e1073d, extracted ring)](tuning.png)

![Lock transient at tt after a 1.3 ns step: phase error per cycle against the model, vprop, up and dn, and the tail current (loop bench, tt, settling run, CI try on commit 5e1073d, extracted ring with behavioural ring and dividers in the settling run)](lock_drawn_tt.png)

![Twelve cycles on transistors alone started in lock at tt (loop bench, tt, transistor run, CI try on commit 5e1073d, extracted ring)](lock_drawn_from_lock_tt.png)

![Ring layout, drawn by layout/vco.tcl from the kit's device generators (rendered by layout/render.py)](vco_layout.png)

![Estimated phase noise at the output by source, ff_cold, N = 12 (model bench, ff_cold, extracted ring kicks, block .noise and edge noise, the model loop, on commit 763edaf)](phase_noise.png)
