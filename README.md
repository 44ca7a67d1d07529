# OPHID

OPHID is the core-clock PLL of a many-core accelerator on SKY130. It multiplies
a 50 MHz reference by N = 12 to 24 in a three-stage current-starved ring
(600 MHz to 1.2 GHz), and a ripple divider of 1, 2, 4 or 8 gives core clocks
from 75 MHz to 1.2 GHz at 1.8 V ±5% and −40 to 125 °C.

The loop is a hybrid. Its proportional path is analog: a tri-state PFD drives a
current-steering charge pump into a poly resistor with a small ripple
capacitor, and a transconductor turns that voltage into a current pulse in the
ring's tail. Its integral path is digital: a charge-pump time-to-digital
converter (T2D) measures each phase error in ring cycles, and logic clocked by
the reference integrates the count into the word of an 11-bit tail-current DAC.
The loop has no large capacitor and keeps its state in registers.

```
 ref ──┬──────────────┐
       │            ┌─▼──┐ up/dn ┌────┐ vprop ┌────┐ iprop
       │     fb ───►│pfd ├──┬───►│ cp ├──────►│ gm ├──────┐
       │            └────┘  │    └────┘       └────┘      ▼ tail ┌─────┐ clk  ┌─────────┐ ┌────────┐
       │                    │    ┌─────┐ cnt,sign ┌─────┐ ┌────┐ │ vco ├──┬──►│ postdiv ├►│ outbuf ├► clk_out
       │                    └───►│ t2d ├─────────►│logic├►│idac├►│     │  │   └─────────┘ └────────┘   50 fF
       │                clk ────►│     │          │     │ └────┘ └──▲──┘  │
       └────────────────────────►└─────┘  ratio   │     ├─ band ─────┘     │
                                                  │     ├─ icp, n, sync ...│
              fb ◄──────────── fbdiv ◄────────────┴─────┘◄─────────────────┘ clk
```

## Results

Every figure names the run that made it and says whether it comes from the model, the schematic or the extracted layout. "Schematic" means transistor-level SPICE with estimated wire loads. The ring is drawn (`layout/vco.tcl`, `make layout`), so every bench of `signoff/ophid.toml` simulates its capacitance extraction beside the other blocks' schematics, and those figures are marked "extracted ring". Figures from before the drawn ring say "schematic".

### Closed loop

The `loop` bench (`signoff sim signoff/ophid.toml loop --corner C`) picks the band on the transistor tail chain and trims the preset, Kdac and Kprop in the whole-PLL deck with the loop held open. Beside the trim it fits the loop model to its block runs and fits the behavioural ring and dividers (`benches/behavioural/`) in the whole PLL. The whole PLL then runs at N = 24, output ÷1 into 50 fF, with its logic in `d_cosim`, from a phase step of 1.3 ns. Each step is aimed from an open run of the same deck up to its first fb edge.

The lock is judged in the specification's two-run form, because settling on transistors alone takes 55 to 75 reference cycles, over an hour a corner.

1. The settling run replaces only the ring and the dividers by their stand-ins and runs past the model's settling time plus the ten judged cycles. Its lock figure is the largest deviation from the last error over the last ten cycles.
2. Beside it, the same step runs for 25 cycles on transistors alone. The model is held to this run (`model_error_pct`), and it gives the step (`step_ps`).
3. Beside both, twelve reference cycles run on transistors alone, started in lock. Their code is the model's settled code for the same step, corrected by the transistor ring's own count in up to three open runs, and fb starts at the model's static error. They give the static error, the spur and the power, and the converter's count and sign in every cycle (`count_misses`, `sign_misses`).

The printed lock figure is the larger of the settling run's and the third run's deviation. `make lock CORNER=C` runs the bench at one corner, and `make lock-full CORNER=C` settles on transistors alone.

On the drawn ring the loop bench of the CI try on commit 5e1073d (a clean clone, `CI=true bash .ci/run`, extracted ring) gives the figures below. Its wall times were 6730, 5987 and 7702 s at tt, ss_hot and ff_cold, and its CPU 5893, 5167 and 6876 s, beside the whole sign-off and three other jobs on 8 cores.

| Figure | Run | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Phase error at the start (`step_ps`) | step on transistors | 1298 | 1297 | 1298 | ≥ 1000 ps |
| Settling run's deviation over its last ten cycles (`settle_lock_ps`) | settling, stand-ins | 25.2 | 48.3 | 17.7 | |
| Lock figure (`lock_ps`) | settling and transistors | 82.8 | 48.3 | 58.7 | ≤ 100 ps |
| Last cycle's error (`static_ps`) | transistors from lock | −119.2 | −4.6 | −93.1 | |
| Model against transistors (`model_error_pct`) | step on transistors | 8.4 | 6.3 | 7.0 | ≤ 20% |
| Reference spur (`spur_dbc`) | transistors from lock | −44.5 | −61.1 | −41.6 | ≤ −32 dBc |
| PLL supply power at 1.2 GHz into 50 fF (`power_mw`) | transistors from lock | 6.05 | 4.94 | 7.77 | ≤ 24 mW (tt) |
| Count and sign misses | transistors from lock | 0, 0 | 0, 0 | 0, 0 | 0 |
| Tail ring over the cycles from lock (`tail_ring_na`) | transistors from lock | 8.6 | 0.7 | 13.5 | ≤ 100 nA |

Both figures pass, but neither loop is quiet. At tt the run from lock starts the ring from rest, and the drawn ring speeds up by about 0.1% while its off bank plates settle through their weak holders in the first 100 ns, so the error runs from −1 to −129 ps and back to −119 ps in twelve cycles, which sets the lock figure and the static error. At ff_cold it runs from −2 to −111 ps and back to −93 ps. At ss_hot the settling run still moves about 5 ps a cycle through its judged window. Both are described in the loop notes ("Ring creep after the start on the drawn ring", "Settling run still moving at ss_hot on the drawn ring").

The figures below are from the loop bench of the CI run on commit bdbd15a (a clean clone, `CI=true bash .ci/run`, schematic ring, before it was drawn). The loop bench's run on commit 0a6502b before it read one wrong sign at ss_hot, because `up` rose 14 ps before `dn` at zero error, and its settling run at ff_cold stopped on a time step too small in the PFD's evaluate stack. Commit 98766c8 fixes both (see the PFD's notes).

| Figure | Run | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Phase error at the start (`step_ps`) | step on transistors | 1298 | 1297 | 1297 | ≥ 1000 ps |
| Settling run's deviation from its last error over its last ten cycles (`settle_lock_ps`) | settling, stand-ins | 24.4 | 17.7 | 10.3 | |
| Lock figure, the larger of the settling run's and the third run's deviation (`lock_ps`) | settling and transistors | 24.4 | 17.7 | 27.2 | ≤ 100 ps |
| Last cycle's error (`static_ps`) | transistors from lock | −7.1 | −2.2 | +13.4 | |
| Model against transistors, largest difference as a share of the step (`model_error_pct`) | step on transistors | 5.0 | 5.3 | 2.6 | ≤ 20% |
| Model against the settling run (`standin_error_pct`) | settling, stand-ins | 4.6 | 5.2 | 3.1 | |
| Reference spur (`spur_dbc`) | transistors from lock | −51.6 | −59.7 | −62.4 | ≤ −32 dBc |
| PLL supply power at 1.2 GHz into 50 fF, logic excluded (`power_mw`) | transistors from lock | 4.71 | 3.93 | 5.83 | ≤ 24 mW (tt) |
| Converter counts off by more than one, and wrong signs (`count_misses`, `sign_misses`) | transistors from lock | 0, 0 | 0, 0 | 0, 0 | 0 |
| Tail ring over the cycles from lock (`tail_ring_na`) | transistors from lock | 1.6 | 0.7 | 2.6 | ≤ 100 nA |

![Step on transistors alone at tt against the model (loop bench, tt, step_run, CI sign-off run on commit bdbd15a, schematic)](doc/lock_step_tt.png)

![Ten cycles on transistors alone from lock at tt: phase error, vprop − vcm, up and dn, and the tail current over the last two and a half cycles (loop bench, tt, transistor_run, CI sign-off run on commit bdbd15a, schematic)](doc/lock_tt.png)

In the cycles from lock vprop returns to vcm within about 10 ns of each pulse at every corner. The tail no longer rings: the transconductor's follower loops have at least 56° of phase margin, and the tail current's ring over the cycles from lock reads 0.7 to 2.6 nA in the CI run on commit bdbd15a, where the former transconductor carried a steady oscillation of about ±1.5 µA near 150 MHz at ff_cold. Before the converter's load balance the cycles from lock wandered between −37 and +1 ps as the integral path's relay turned around the converter's offset. In the CI run on commit 98766c8 they wandered within −25 to +3 ps at tt, −4 to +13 ps at ss_hot and −13 to +4 ps at ff_cold, and in the CI run on commit bdbd15a within −24 to +2 ps at tt, −4 to +14 ps at ss_hot and −14 to +13 ps at ff_cold, where the error still rose about 1 ps a cycle at the end. A start that differs by a few picoseconds (slightly different trim counts and stand-in fits) moved the ff_cold lock figure from 12.3 to 27.2 ps, so the figure carries a run-to-run spread of that size. A wander of 25 ps peak to peak is about 8 ps rms, well above the model's 1.5 to 2.5 ps (`wander_ps`) and the 3 ps budget of the relay's limit cycle; twelve cycles cannot tell a slow limit cycle from the hand-over. The transistor run starts from the settling run's codes and node voltages, so a small frequency difference between the stand-in ring and the transistor ring would show as such a drift after the hand-over. That share has not been separated from the relay's own wander. After each pulse vprop shows a short spike of switch feedthrough (6 to 12 mV for well under 1 ns) and then the pulse's net charge decaying on R and Cr (about 3 mV at tt, 1 mV at ss_hot and ff_cold).

### Loop model and logic

The loop model (`model/`) is fitted at each corner to short runs of the transistor blocks and steps the loop one reference edge at a time. The `model` bench trims it at N = 12, 13, 18, 23 and 24 with presets near both guard edges, reads the jitter transfer from the cross-spectrum of reference and output phase at small reference tones with the in-lock noise of the jitter budget, and runs the RTL's own start-up sequence and wake around it under cocotb. The figures below come from the `model` bench of the CI run on commit bdbd15a (a clean clone, `CI=true bash .ci/run`), on the schematic fits (model). The model adds each pump pulse's tail charge as its kick runs recorded it. Near zero error that charge rises 1.3 to 1.4 times as fast as the held-pump trim assumes in the `pfd_cp` testbench, and 1.15 to 1.23 times in the model's fit to the lock run's kick records, but the design point sat low enough that the in-lock bandwidth now meets both rows at every corner. Kprop is counted over 32 reference cycles. The bench also runs every transfer with the pump's slope set to 0.8 and to 1.25 of the held Icp.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Smallest bandwidth over N (`bw_low_mhz`) | 2.12 | 2.20 | 2.05 | ≥ 1.5 MHz |
| Largest bandwidth over N (`bw_high_mhz`) | 2.45 | 2.61 | 2.42 | ≤ 3.0 MHz |
| Largest peaking (`peaking_db`) | 1.02 | 0.86 | 0.99 | ≤ 2 dB |
| Smallest bandwidth with the pump's slope at 0.8 (`bw_low_slope_mhz`) | 1.32 | 1.40 | 1.38 | printed, see `signoff/pending` |
| Largest bandwidth with the pump's slope at 1.25 (`bw_high_slope_mhz`) | 2.48 | 2.81 | 2.73 | printed |
| Largest peaking at either end (`peaking_slope_db`) | 1.64 | 1.34 | 1.42 | printed |
| Cold lock, RTL sequence from reset, worst N (`cold_lock_us`), with each trim count taken in the order A, B, B, A (11.46, 11.48 and 11.32 µs in the CI run on 98766c8 with two counts) | 13.72 | 13.78 | 13.56 | ≤ 30 µs |
| Relock after a 1% wake, RTL, worst N (`relock_us`) | 1.18 | 1.20 | 1.16 | ≤ 2 µs |
| Noiseless fb wander over 2000 cycles (`wander_ps`) | 1.68 | 1.51 | 2.42 | < 3 ps (R3) |
| ζ over N after trim (`zeta_min` to `zeta_max`) | 1.13 to 1.25 | 1.18 to 1.25 | 1.12 to 1.25 | 1.2 ± 10% (R2) |
| Settling of a 1 ns step with 0.1, 0.2 and 0.5% preset error, within 20 ps (cycles) | 42, 40, 54 | 39, 43, 47 | 59, 56, 57 | |

A cold start that never locks (cal_fail, or no lock within the run) reads `cold_lock_us` as the whole run of 80 µs, and a wake that never settles reads `relock_us` as its whole run of 8 µs, so both rows fail and the bench still prints every figure.

The logic bench (`signoff sim signoff/ophid.toml logic`, RTL in Icarus under cocotb around the model's per-cycle plant with nominal parameters) runs thirteen cases, among them cold starts at N = 12 and 24, a ring speed sweep from 0.7 to 1.3, a calibration that cannot succeed, fb stopped and a cycle slip, standby and wake after 1% and 4% shifts, `conf` changes, reset in mid-sequence, a temperature ramp, ring speed steps of ±4.2% while locked (a 50 mV supply step at the first cut's worst pushing) and of −9%, fb stopped at output dividers 1 and 8, and the same steps inside each trim count. Run with the rules below (`signoff sim signoff/ophid.toml logic`, no corner, nominal plant), it reported 0 failed checks, a cold lock of 13.54 µs (11.42 µs before each trim count was taken four times), a relock after the ±4.2% steps of 3.88 µs at worst with no calibration and the gate open throughout, and 0 unknown outputs in the Icarus reset test.

After a loss of lock the logic keeps the band and the trim, because a supply step moves the ring by only a few percent. `ovr` results slew the word by the full-scale count with the arbiter's sign, and `locked` falls on any `ovr` or when two results in a row count two steps or more. During the slew the output gate stays open while the word lies within ±5% of frequency, by the stored Kdac, of the last locked word. A gate that leaves that window reopens after eight results in a row with count 0 and the word back inside it, or at lock, and it is never open for fewer than four cycles. A reference cycle with no fb edge (`ovr` with a count of 0) closes the gate and calibrates at once, and so does a word held at its clamp for 64 cycles or an `ovr` run longer than a slew across the clamp range. The trim takes every count in the order A, B, B, A and counts again when the two A counts differ by more than one count and by more than 1/8 of the difference. A Kprop outside its expected range ends in cal_fail, as a Kdac outside its range does. The live `lol` output stays high from the loss until lock is declared again, and the status register records the loss:

| Field | Bits | Meaning |
|---|---|---|
| `status.locked` | 0 | live lock |
| `status.lol` | 4 | sticky loss of lock, cleared by writing 1 |
| `status.losses` | 31:24 | losses of lock since reset, held at 255 |

On the drawn ring the model bench of the CI try on commit 5e1073d gives the figures below (fits of the extracted ring, model). The ring's period is fitted in 1, √band and band over 24 points. The older fit gave no pump code at ss_hot for N = 18, 23 and 24 with the preset at code 1770 (see the model notes, "Ring fit on the drawn ring").

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| `bw_low_mhz`, `bw_high_mhz` | 2.11, 2.54 | 2.19, 2.64 | 1.91, 2.41 | 1.5 to 3.0 MHz |
| `peaking_db` | 1.02 | 0.87 | 1.10 | ≤ 2 dB |
| `bw_low_slope_mhz` (pump slope 0.8) | 1.29 | 1.38 | 1.35 | printed, see `signoff/pending` |
| `cold_lock_us`, `relock_us` | 13.80, 1.20 | 13.62, 1.28 | 13.74, 1.22 | ≤ 30, ≤ 2 µs |
| `wander_ps` | 1.37 | 1.15 | 1.75 | < 3 ps (R3) |

The whole register map is in `doc/notes/logic.md`.

### Blocks

Each figure comes from the block's own testbench (`signoff sim signoff/ophid.toml BENCH --corner C`), on the schematic with estimated wire loads, on commit 98766c8 for pfd, pfd_cp, cp, cp_t2d, bias and tail_noise and on commit 66ccf17 for gm and local_loops. Mismatch figures are ten fixed-seed samples at tt. `local_loops` breaks each loop at a gate, both with a 1 kH and 1 F break and by double injection, in a copy that it writes from the netlist under test, and prints the smaller margin.

| Block | Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|---|
| pfd | reset overlap (ps) | 111 | 147 | 82 | ≤ 150 |
| pfd_cp | charge slope over ±20 ps, against the held Icp | 1.36 | 1.31 | 1.33 | 0.8 to 1.25 |
| pfd_cp | smallest and largest slope, ±5 ps steps to ±200 ps (`slope_min`, `slope_max`) | 0.29, 2.53 | 0.91, 1.45 | 0.91, 1.54 | 0.8 to 1.25 |
| pfd_cp | skew of zero net charge (ps) | 5.7 | 14.8 | 4.4 | ±20 |
| pfd_cp | up and dn charge at zero skew, difference (%) | 22.9 | 25.9 | 14.2 | ≤ 20 |
| pfd_cp | skew of zero net charge under mismatch (ps) | 4.4 to 15.1 | | | ±20 |
| cp | up/dn mismatch, worst case (%) | 2.37 | 3.98 | 1.82 | ≤ 5 |
| cp | up/dn mismatch under mismatch, worst sample (%) | 3.8 | | | ≤ 5 |
| cp | ripple pole with the transconductor on vprop (ns) | 3.40 | 4.61 | 2.51 | ≤ 5 |
| cp_t2d | vprop against one decaying pulse between pulses (mV) | 0.51 | 0.43 | 0.67 | ≤ 3 |
| gm | Gm (µS) | 151 | 127 | 179 | set by the trim |
| gm | Gm change over ±0.3 V (%) | 1.6 | 5.5 | 0.1 | ≤ 10 |
| gm | settled after bias enable with the filter bypassed (µs) | 0.83 | 0.99 | 0.62 | ≤ 2 |
| gm | tail ring 10 to 40 ns after a 10 fC kick (nA) | 30.6 | 33.2 | 16.0 | ≤ 100 |
| local_loops | transconductor follower loops, smaller phase margin (°) | 61.6 | 56.4 | 56.5 | ≥ 45 |
| local_loops | vcm buffer and bias CTAT loop, phase margin (°) | 80.6, 69.4 | 80.4, 70.2 | 80.9, 67.7 | ≥ 45 |
| local_loops | beta multiplier's positive loop, largest gain (dB) | −5.5 | −5.6 | −5.5 | ≤ −3 |
| idac | current at mid-code (µA) | 99.8 | 96.9 | 101.7 | 100 |
| idac | monotonic, and in every mismatch sample (worst DNL 0.54 LSB) | yes | yes | yes | yes |
| tail | s²·Si/I², worst of 0.1 to 10 MHz (dB/Hz) | −151.0 | −150.1 | −151.4 | ≤ −150 |

The converter and divider figures of the first cut are unchanged (see `doc/notes/`). The ring's are in the next section.

### Range and the drawn ring

![Ring layout, drawn by layout/vco.tcl from the kit's device generators (rendered by layout/render.py)](doc/vco_layout.png)

The ring is drawn in Magic from the kit's own transistor and MIM generators (113.6 × 81.5 µm). Its own configuration, `signoff/vco.toml`, holds it to the kit's KLayout deck and Magic's full rules, to an LVS match, and to three rows on its extraction, and plants one layout fault (a missing via in the second stage), which LVS catches. Its bench `ring` runs every band at DAC codes 256 and 1791 (the guard window) through the real tail chain, with the dividers and the converter on `clk`. The `range` bench of `signoff/ophid.toml` runs the same sweep with the output divider and buffer into 50 fF, and the drift budget: bands 0, 15 and 31 at the DAC's clamps (codes 0 and 2047), and at mid-code over 1.71 to 1.89 V and over −40 to 125 °C.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Band 0 at code 1791 (`ring.top_mhz`) | 1893.0 | 1421.6 | 2556.3 | ≥ 1200 MHz |
| Band 31 at code 256 (`ring.bottom_mhz`) | 354.9 | 256.6 | 504.1 | ≤ 600 MHz |
| Smallest overlap of adjacent bands (`ring.overlap_pct`) | 59.3 | 48.2 | 63.4 | ≥ 10% |
| Narrowest band's ratio over the guard window (`ring.r_min`) | 1.214 | 1.175 | 1.217 | |
| Extracted over schematic frequency, band 0 and band 31 | 0.63, 0.87 | | | |

The ring's rows above come from `signoff sim signoff/vco.toml ring --corner C` on the extraction of the layout of commit 6c5b278 (extracted ring). The ring's configuration passed whole in the CI run on commit d2cf24a (`SIGNOFF PASS vco`, DRC, LVS, its rows at every corner and the planted fault).

| Figure (range bench, extracted ring) | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Highest band at code 1791, undivided into 50 fF (`out_high_mhz`) | 1884.9 | 1417.2 | 1295.6 | ≥ 1200 MHz |
| Lowest band at code 256, divided by 8 (`out_low_mhz`) | 44.5 | 32.1 | 63.3 | ≤ 75 MHz |
| Smallest overlap of adjacent bands (`overlap_pct`) | 61.5 | 50.3 | 65.2 | ≥ 10% |
| Largest step between adjacent bands at code 1791 (`step_max_pct`) | 10.5 | 11.8 | 9.9 | ≤ 0.9·(r − 1) |
| Narrowest band's ratio (`r_min`) | 1.224 | 1.181 | 1.230 | |
| Room from the guard edges to the clamps, down and up (`room_low_pct`, `room_high_pct`) | 4.3, 2.3 | 4.1, 1.5 | 3.2, 3.0 | |
| Fixed-code drift over 1.71 to 1.89 V and over −40 to 125 °C (`drift_supply_pct`, `drift_temp_pct`) | 12.1, 15.9 | 12.6, 12.7 | 11.6, 19.3 | |
| Supply pushing, worst of bands 0, 15 and 31 (`push_mhz_per_v`) | 1109 | 933 | 1354 | |
| Drift margins, down and up (`drift_margin_low_pct`, `drift_margin_high_pct`) | −23.7, −25.8 | −21.3, −23.8 | −27.7, −27.9 | ≥ 0 |

All three columns are the range bench of the CI try on commit 5e1073d, on the extracted ring. At ff_cold the output case runs band 0 at 2567 MHz, and the output divider and buffer pass only every other edge there, so `out_high_mhz` reads 1295.6 MHz, half the ring. The CI run on commit d2cf24a read 2583.9 MHz in the same case, so the output path sits at its limit near 2.6 GHz. The row still holds, because the output runs above 1200 MHz, but the figure is not the ring's frequency. The specification asks for the output path at 1200 MHz, which the bench does not run on its own yet (listed as `range_output_rate` in `signoff/pending`).

The DAC reaches far less than the ring drifts at a fixed code, so the two drift rows stay on `signoff/pending`. Both faster bands and the unregulated supply cause it. The fast bands are partly limited by their inverters, which follow the supply and the mobility, and the ring's own current rises about 17% from 1.71 to 1.89 V even from ideal tail and fixed-share sources (see `doc/notes/vco.md`). The rows that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools that this machine carries: ngspice 45 with its d_cosim code
model, Icarus Verilog, Verilator, Yosys, Magic, Netgen and KLayout (`make layout`
draws the ring), the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` line at the end of
`signoff run` means signed off. `SIGNOFF OPEN` means every failure is on the
pending list.

Run the main job, the lock check of the whole PLL with its logic in `d_cosim`
at the typical corner (about 30 minutes on a free machine, or
`make lock-full` for the settle on transistors alone, about 75 minutes):

    make setup lock

`make lock N=16 STEP_NS=2` runs the same check at another N and step. The runs at N = 12 and 16 (tt, 2 ns step, schematic) are recorded in `doc/lock_other_n.md`.

Run the tests:

    make setup test

`make all` builds the logic (lint, synthesis to the standard cells and the
compiled cosimulation), and `make signoff` runs the whole sign-off at every
corner. CI prints each bench's CPU time, sampled from `/proc` and summed over its
corners and samples, and the sign-off's whole CPU from the shell's own count.

The sign-off's CPU by bench in the CI run on commit bdbd15a (8 cores, 4631 s of
wall time) is below, summed over every corner and sample. In that run the logic
bench and the logic fault ran outside the sampled folders, so the difference between
the sampled sum and the total covers them and the processes shorter than a second.
The sampler now also takes a process's run folder from its `SIGNOFF_DIR`, which
puts those two under their own names.

| Bench | Runs | CPU |
|---|---|---|
| `loop` | 3 corners (4306 to 5765 s each, its own count) | 14899 s |
| `idac` | 3 corners and 10 samples | 1865 s |
| `pfd_cp` | 3 corners and 10 samples | 1744 s |
| `model` | 3 corners (616 to 692 s each, its own count) | 1538 s |
| `pump_up_bit2_short` fault | model bench at 3 corners | 1434 s |
| `cp` | 3 corners and 10 samples | 870 s |
| `local_loops` | 3 corners | 837 s |
| `cp_t2d` | 3 corners | 708 s |
| `pfd`, `fbdiv`, `gm`, `t2d`, `postdiv`, `vco`, `tail_noise`, `bias`, `outbuf` | 3 corners each | 1370 s |
| `logic`, `gate_without_wake_count` fault, short processes | once each | 1625 s |
| Total | | 26890 s |

That is above the 18000 s that the sign-off must stay under, so that the drawn
ring, jitter, mismatch, flow and fault runs still to come fit CI's 120 minutes. The
loop bench is more than half of it, and most of that is its three runs on
transistors and its settling run (about 500 to 1500 s each at a corner). On 2 cores
CI would take the total CPU over two, about 3.7 hours.

The drawn ring adds its own configuration (its ring bench takes 8 to 13 minutes of
CPU a corner) and the range bench (about 30 minutes of CPU a corner on the
extraction), and its extraction made the ring decks of the lock and model benches
slower. The CI run on commit d2cf24a ran both configurations side by side, and the
ring's took 2114 s of wall time. Its whole PLL's run had not finished when this
was written, because two decks fell back on transient operating points that
had not ended after more than half an hour (see `doc/notes/range.md` and the loop
notes), so its CPU by bench is not known yet. With the two new benches alone the
sign-off needs about 8400 s more CPU than the 26890 s above.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `ophid.spice`, the whole PLL |
| `rtl/` | the loop logic in SystemVerilog |
| `benches/` | ngspice testbenches of each block, the lock run (`loop.py`) and its measurements |
| `benches/cosim/` | the logic's wrapper for ngspice's `d_cosim` |
| `benches/behavioural/` | behavioural ring and dividers for the settling run of the lock check |
| `model/` | the edge-by-edge loop model, its block fits and its per-cycle plant for the logic |
| `tests/` | pytest tests of the measurements, the filter, the model and the gain arithmetic, the logic bench's cocotb cases, and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | block ports, the design review table, and a note per block with its design failures |
