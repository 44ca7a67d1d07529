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

Every figure names the run that made it and says whether it comes from the model or the schematic. "Schematic" means transistor-level SPICE with estimated wire loads. No block has been drawn or extracted yet.

### Closed loop

The `loop` bench (`signoff sim signoff/ophid.toml loop --corner C`) picks the band on the transistor tail chain and trims the preset, Kdac and Kprop in the whole-PLL deck with the loop held open. Beside the trim it fits the loop model to its block runs and fits the behavioural ring and dividers (`benches/behavioural/`) in the whole PLL. The whole PLL then runs at N = 24, output ÷1 into 50 fF, with its logic in `d_cosim`, from a phase step of 1.3 ns. Each step is aimed from an open run of the same deck up to its first fb edge.

The lock is judged in the specification's two-run form, because settling on transistors alone takes 55 to 75 reference cycles, over an hour a corner.

1. The settling run replaces only the ring and the dividers by their stand-ins and runs past the model's settling time plus the ten judged cycles. Its lock figure is the largest deviation from the last error over the last ten cycles.
2. Beside it, the same step runs for 25 cycles on transistors alone. The model is held to this run (`model_error_pct`), and it gives the step (`step_ps`).
3. Beside both, twelve reference cycles run on transistors alone, started in lock. Their code is the model's settled code for the same step, corrected by the transistor ring's own count in up to three open runs, and fb starts at the model's static error. They give the static error, the spur and the power, and the converter's count and sign in every cycle (`count_misses`, `sign_misses`).

The printed lock figure is the larger of the settling run's and the third run's deviation. `make lock CORNER=C` runs the bench at one corner, and `make lock-full CORNER=C` settles on transistors alone.

The figures below are from the loop bench of the CI sign-off run on commit 0395e32 (schematic). Each figure names its run in the bench's log.

| Figure | Run | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Phase error at the start (`step_ps`) | step on transistors | 1298 | 1298 | 1298 | ≥ 1000 ps |
| Settling run's deviation from its last error over its last ten cycles (`settle_lock_ps`) | settling, stand-ins | 26.9 | 14.5 | 4.8 | |
| Lock figure, the larger of the settling run's and the third run's deviation (`lock_ps`) | settling and transistors | 35.1 | 19.5 | 24.6 | ≤ 100 ps |
| Last cycle's error (`static_ps`) | transistors from lock | −14.1 | −1.1 | −10.0 | |
| Model against transistors, largest difference as a share of the step (`model_error_pct`) | step on transistors | 7.3 | 8.6 | 8.6 | ≤ 20% |
| Model against the settling run (`standin_error_pct`) | settling, stand-ins | 5.9 | 7.1 | 7.7 | |
| Reference spur (`spur_dbc`) | transistors from lock | −46.2 | −46.4 | −44.9 | ≤ −32 dBc |
| PLL supply power at 1.2 GHz into 50 fF, logic excluded (`power_mw`) | transistors from lock | 4.62 | 3.85 | 5.73 | ≤ 24 mW (tt) |
| Converter counts off by more than one, and wrong signs (`count_misses`, `sign_misses`) | transistors from lock | 0, 0 | 0, 0 | 0, 0 | 0 |

![Step on transistors alone at tt against the model (loop bench, tt, step_run, CI sign-off run on commit 0395e32, schematic)](doc/lock_step_tt.png)

![Ten cycles on transistors alone from lock at tt: phase error, vprop − vcm, up and dn, and the tail current over the last two and a half cycles (loop bench, tt, transistor_run, CI sign-off run on commit 0395e32, schematic)](doc/lock_tt.png)

With the ring's plate holder the cycles from lock no longer drift. In the run on commit 0395e32 they wander within −14 to +21 ps at tt, −1 to +18 ps at ss_hot and −12 to +15 ps at ff_cold as the integral path's relay turns, and vprop returns to vcm within about 10 ns of each pulse at every corner. At ff_cold the tail current carries a steady oscillation near 150 MHz through the whole cycle, about ±1.5 µA in the cycles from lock and ±3 µA in the step run. It is there in the settling run too, whose ring and dividers are behavioural, so it comes from the tail chain and not from the ring's transistors. Its source has not been traced. The settling runs overshoot to about −120 ps at tt and then climb back over some 20 cycles, and the model follows them within 6 to 8% of the step.

### Loop model and logic

The loop model (`model/`) is fitted at each corner to short runs of the transistor blocks and steps the loop one reference edge at a time. The `model` bench trims it at N = 12, 13, 18, 23 and 24 with presets near both guard edges, reads the jitter transfer from the cross-spectrum of reference and output phase at small reference tones with the in-lock noise of the jitter budget, and runs the RTL's own start-up sequence and wake around it under cocotb. The figures below come from the `model` bench of the CI sign-off run on commit 0395e32, on the schematic fits (model). The model now adds each pump pulse's tail charge as its kick runs recorded it, and near zero error that charge grows about twice as fast as the held-pump trim assumes, so the in-lock bandwidth misses its upper limit at every corner (see `signoff/pending`).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Smallest bandwidth over N (`bw_low_mhz`) | 3.74 | 3.75 | 2.93 | ≥ 1.5 MHz |
| Largest bandwidth over N (`bw_high_mhz`) | 4.19 | 4.42 | 3.19 | ≤ 3.0 MHz |
| Largest peaking (`peaking_db`) | 0.65 | 0.64 | 0.70 | ≤ 2 dB |
| Cold lock, RTL sequence from reset, worst N (`cold_lock_us`) | 10.62 | 10.64 | 10.72 | ≤ 30 µs |
| Relock after a 1% wake, RTL, worst N (`relock_us`) | 1.08 | 1.12 | 1.04 | ≤ 2 µs |
| Noiseless fb wander over 2000 cycles (`wander_ps`) | 1.85 | 1.54 | 2.43 | < 3 ps (R3) |
| ζ over N after trim (`zeta_min` to `zeta_max`) | 1.15 to 1.24 | 1.15 to 1.25 | 1.11 to 1.24 | 1.2 ± 10% (R2) |
| Settling of a 1 ns step with 0.1, 0.2 and 0.5% preset error, within 20 ps (cycles) | 30, 35, 39 | 28, 33, 37 | 39, 49, 42 | |

The logic bench (`signoff sim signoff/ophid.toml logic`, RTL in Icarus under cocotb around the model's per-cycle plant with nominal parameters) runs nine cases, among them cold starts at N = 12 and 24, a ring speed sweep from 0.7 to 1.3, a calibration that cannot succeed, fb stopped and a cycle slip, standby and wake after 1% and 4% shifts, `conf` changes, reset in mid-sequence and a temperature ramp. In the CI sign-off run it reported 0 failed checks and a cold lock of 10.64 µs, and the Icarus reset test reported 0 unknown outputs.

### Blocks

Each figure comes from the block's own testbench (`signoff sim signoff/ophid.toml BENCH --corner C`), on the schematic with estimated wire loads. Mismatch figures are ten fixed-seed samples at tt.

| Block | Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|---|
| pfd | reset overlap (ps) | 120 | 144 | 95 | ≤ 150 |
| cp | up/dn mismatch, worst case (%) | 2.37 | 3.98 | 1.82 | ≤ 5 |
| cp | up/dn mismatch under mismatch, worst sample (%) | 3.8 | | | ≤ 5 |
| cp | ripple pole with the transconductor on vprop (ns) | 3.51 | 4.75 | 2.57 | ≤ 5 |
| cp_t2d | vprop against one decaying pulse between pulses (mV) | 1.14 | 0.72 | 1.82 | ≤ 3 |
| gm | Gm (µS) | 152 | 114 | 199 | set by the trim |
| gm | Gm change over ±0.3 V (%) | 28.8 | 30.1 | 24.2 | ≤ 10 |
| gm | settled after bias enable with the filter bypassed (µs) | 1.13 | 1.30 | 0.88 | ≤ 2 |
| idac | current at mid-code (µA) | 99.8 | 96.9 | 101.7 | 100 |
| idac | monotonic, and in every mismatch sample (worst DNL 0.54 LSB) | yes | yes | yes | yes |
| tail | s²·Si/I², worst of 0.1 to 10 MHz (dB/Hz) | −151.0 | −150.8 | −150.3 | ≤ −150 |

The ring, converter and divider figures of the first cut are unchanged (see `doc/notes/`). The rows that are not met, and every part of the specification that is not built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools that this machine carries: ngspice 45 with its d_cosim code
model, Icarus Verilog, Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` line at the end of
`signoff run` means signed off. `SIGNOFF OPEN` means every failure is on the
pending list.

Run the main job, the lock check of the whole PLL with its logic in `d_cosim`
at the typical corner (about 30 minutes on a free machine, or
`make lock-full` for the settle on transistors alone, about 75 minutes):

    make setup lock

Run the tests:

    make setup test

`make all` builds the logic (lint, synthesis to the standard cells and the
compiled cosimulation), and `make signoff` runs the whole sign-off at every
corner. It takes about an hour on 8 cores (3613 s of the 3654 s CI run on commit
0cf91ba, with nothing else running), and the loop bench at ff_cold sets that
time at 3427 s. On 2 cores expect about three and a half hours,
because the benches take some 25000 s of CPU in all.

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
