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

The `loop` bench (`signoff sim signoff/ophid.toml loop --corner C`) picks the band on the transistor tail chain, trims the preset, Kdac and Kprop in the whole-PLL deck with the loop held open, fits the loop model to its block runs, and then runs the whole transistor PLL with its logic in `d_cosim` at N = 24, output ÷1 into 50 fF, from a phase step of more than 1 ns. The lock figure counts only if the run has passed the model's settling time for the same step, preset and corner plus the ten judged cycles, and otherwise reads the whole run. That time is 55 to 75 cycles, over an hour a corner on transistors, so the sign-off's run stops after 30 closed cycles and its lock rows stay in `signoff/pending`. `make lock-long CORNER=C` runs to the settling time. The bench then runs the model on the same step, codes and preset error.

The figures below are from a long run of the bench at tt on the schematic, without noise, whose step came out at 2.13 ns because the divider's release delay was aimed 0.83 ns short. The run was sized for a 1.3 ns step and ended one cycle before the model's settling time for 2.13 ns plus the window, so the bench read its whole run (2127 ps) as the lock figure. The release delay has been corrected since.

| Figure | tt | Limit |
|---|---|---|
| Phase error at the start (`step_ps`) | 2133 | ≥ 1000 ps |
| Largest deviation from the last error over the last ten of 59 cycles | 10.6 | ≤ 100 ps |
| Last cycle's error (`static_ps`) | 6.4 | |
| Model against transistors, largest difference as a share of the step (`model_error_pct`) | 12.7 | ≤ 20% |
| Reference spur in lock (`spur_dbc`) | −44.5 | ≤ −32 dBc |
| PLL supply power at 1.2 GHz into 50 fF, logic excluded (`power_mw`) | 4.60 | ≤ 24 mW |
| Preset error counted with the divider held (`preset_error_pct`) | +0.029 | |
| Wall time of the bench, four other benches sharing 8 cores (minutes) | 61 | |

![Lock transient at tt: phase error per cycle against the model, and vprop − vcm, up and dn and the tail current over the last two and a half cycles (loop bench, tt, transistors, schematic)](doc/lock_tt.png)

Between pulses vprop decays to vcm within about 10 ns, and the tail current moves by less than 0.5 µA, so the standing offset and the mid-cycle ripple of the first loop are gone. Each reset pulse still leaves a net dn charge of a few millivolts on vprop (see `doc/notes/pump.md`).

### Loop model and logic

The loop model (`model/`) is fitted at each corner to short runs of the transistor blocks and steps the loop one reference edge at a time. The `model` bench trims it at N = 12, 13, 18, 23 and 24 with presets near both guard edges, reads the jitter transfer from the cross-spectrum of reference and output phase at small reference tones with the in-lock noise of the jitter budget, and runs the RTL's own start-up sequence and wake around it under cocotb. The figures below come from the `model` bench of the CI sign-off run (`signoff run signoff/ophid.toml`) on the schematic fits (model).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Smallest bandwidth over N (`bw_low_mhz`) | 1.68 | 1.62 | 1.63 | ≥ 1.5 MHz |
| Largest bandwidth over N (`bw_high_mhz`) | 2.18 | 2.21 | 2.21 | ≤ 3.0 MHz |
| Largest peaking (`peaking_db`) | 1.20 | 1.05 | 1.18 | ≤ 2 dB |
| Cold lock, RTL sequence from reset, worst N (`cold_lock_us`) | 10.76 | 10.72 | 10.76 | ≤ 30 µs |
| Relock after a 1% wake, RTL, worst N (`relock_us`) | 1.18 | 1.24 | 1.16 | ≤ 2 µs |
| Noiseless fb wander over 2000 cycles (`wander_ps`) | 1.60 | 1.50 | 2.04 | < 3 ps (R3) |
| ζ over N after trim (`zeta_min` to `zeta_max`) | 1.13 to 1.25 | 1.16 to 1.24 | 1.16 to 1.26 | 1.2 ± 10% (R2) |
| Settling of a 1 ns step with 0.1, 0.2 and 0.5% preset error, within 20 ps (cycles) | 54, 46, 61 | 41, 46, 53 | 45, 56, 55 | |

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

Run the main job, the typical-corner lock of the whole transistor PLL with its
logic in `d_cosim` (about 45 minutes, or `make lock-long` for the settle to the
model's settling time, about 75 minutes):

    make setup lock

Run the tests:

    make setup test

`make all` builds the logic (lint, synthesis to the standard cells and the
compiled cosimulation), and `make signoff` runs the whole sign-off at every
corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and `ophid.spice`, the whole PLL |
| `rtl/` | the loop logic in SystemVerilog |
| `benches/` | ngspice testbenches of each block, the lock run (`loop.py`) and its measurements |
| `benches/cosim/` | the logic's wrapper for ngspice's `d_cosim` |
| `benches/behavioural/` | behavioural ring and dividers for the two-run form of the lock check (`make lock-two-run`) |
| `model/` | the edge-by-edge loop model, its block fits and its per-cycle plant for the logic |
| `tests/` | pytest tests of the measurements, the filter, the model and the gain arithmetic, the logic bench's cocotb cases, and the planted faults |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | block ports, the design review table, and a note per block with its design failures |
