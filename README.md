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

Every figure names the run that made it. "Schematic" means transistor-level
SPICE with estimated wire loads; no block has been drawn or extracted yet, and
the loop model does not exist yet.

### Closed loop

The `loop` bench of the sign-off run (`signoff run signoff/ophid.toml`) tunes the transistor tail chain at each corner, presets the codes, and runs the whole transistor PLL with its logic in `d_cosim` at N = 24, output ÷1 into 50 fF, from a phase step of more than 1 ns, for 20 reference cycles. All figures are from that run, on the schematic, without noise.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Phase error at the start (`step_ps`) | 1159 | 1624 | 1527 | ≥ 1000 ps |
| Largest deviation from the settled error over the last ten cycles (`lock_ps`) | 86.6 | 303 | 76.5 | ≤ 100 ps |
| Reference spur (`spur_dbc`) | −27.5 | −31.5 | −23.8 | ≤ −32 dBc |
| PLL supply power at 1.2 GHz into 50 fF, logic excluded (`power_mw`) | 4.63 | 4.03 | 5.69 | ≤ 24 mW at tt |
| Wall time of the bench on 8 shared cores (minutes) | 26.5 | 22.4 | 31.9 | ≤ 30 |

The typical lock meets its row. The slow corner has not settled within the 20 cycles, and the spur is measured while the integral path is still removing the preset's frequency error, so both stand in `signoff/pending`.

![Lock transient at tt, loop bench of the sign-off run, schematic](doc/lock_tt.png)

### Blocks

Each figure comes from the block's own testbench (`signoff sim signoff/ophid.toml BENCH --corner C`), on the schematic with estimated wire loads.

| Block | Figure | tt | ss_hot | ff_cold | Target |
|---|---|---|---|---|---|
| bias | output current (µA) | 9.95 | 8.67 | 11.63 | 10 |
| bias | drift from −40 to 125 °C (%) | 1.38 | 2.06 | 0.31 | ≤ 5 |
| pfd | reset overlap (ps) | 136 | 175 | 109 | ≤ 150 |
| cp | up/dn mismatch, worst case (%) | 1.85 | 3.50 | 2.09 | ≤ 5 |
| gm | Gm (µS) | 145 | 93 | 206 | set by the trim |
| gm | Gm change over ±0.3 V (%) | 32 | 23 | 46 | ≤ 10 |
| idac | current at mid-code (µA) | 99.8 | 96.9 | 101.7 | 100 |
| idac | monotonic | yes | yes | yes | yes |
| tail | s²·Si/I², worst of 0.1 to 10 MHz (dB/Hz) | −151.0 | −150.9 | −150.3 | ≤ −150 |
| vco | band 6 at 175 µA (MHz) | 1200 | 965 | 1544 | |
| vco | highest band, 275 µA (MHz) | 2005 | 1606 | 2567 | ≥ 1500 |
| vco | lowest band, 75 µA (MHz) | 347 | 264 | 478 | ≤ 500 |
| vco | drift at fixed code, −40 to 125 °C (%) | 3.8 | 3.1 | 5.7 | ≤ 12 |
| t2d | count monotonic, ovr and sign right | yes | yes | yes | yes |
| t2d | latest trip after the reference edge (ns) | 12.3 | 13.7 | 11.1 | ≤ 15 |
| fbdiv | ÷24 at 1.4 GHz | yes | yes | yes | yes |
| postdiv | narrowest output pulse (ps) | 412 | 412 | 414 | no runt |
| outbuf | rise / fall into 50 fF (ps) | 65 / 54 | 81 / 72 | 53 / 43 | ≤ 100 |


The rows that are not met, and every part of the specification that is not
built yet, are listed in `signoff/pending`, which CI prints.

## Getting started

You need the tools that this machine carries: ngspice 45 with its d_cosim code
model, Icarus Verilog, Verilator, Yosys, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Only a `SIGNOFF PASS` line at the end of
`signoff run` means signed off. `SIGNOFF OPEN` means every failure is on the
pending list.

Run the main job, the typical-corner lock of the whole transistor PLL with its
logic in `d_cosim` (about 30 minutes):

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
| `benches/behavioural/` | behavioural ring and dividers for the fallback settling run |
| `tests/` | pytest tests of the measurements, the filter and the gain arithmetic |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | block ports, the design review table, and a note per block with its design failures |
