# Dividers and output buffer

## Feedback divider

The feedback divider (`fbdiv`) is a chain of four 2/3 cells. Each cell holds two flops clocked by its own input clock, A (its output `fo`) and M (its modulus output to the cell before it):

| Flop | Next state |
|---|---|
| A | not A and not (M and p) |
| M | A and modin |

A cell divides by 3 once per output cycle when its program bit p is 1, so the chain divides by N = 2^k + Σ p_i·2^i. The program bits are n0 to n3. With n4 high all four cells count (N = 16 to 24). With n4 low the third cell's modulus input is forced high, which ends the chain there (N = 12 to 15). Only the first cell runs at the ring rate, and it is built from TSPC flops with the next-state logic merged into their first stage. The later cells use minimum devices.

`fb` is the second cell's modulus output, retimed by a TSPC flop on `clk`, so its edges carry only the ring's jitter and one flop delay. It is high for 2 or 3 `clk` cycles.

### Reset and first edge

While `sync` is high the chain is held in its end-of-cycle state (every A low, every M high) and `fb` is held high. The first cell and the `fb` flop take this state through their D inputs, so `clk` must run for at least four cycles with `sync` high. The later cells are set statically by a small device on each flop output, because their clocks stop while the first cell is held.

`sync` is retimed by one `clk` flop, and every cell takes the retimed copy, so `sync` itself drives a single gate pair. Counting the first `clk` rising edge after `sync` falls as edge 1, `fb` falls at edge 3 and its first rising edge comes on edge N + 1, then every N edges. `fb` rises by the second `clk` rising edge after `sync` is asserted, so hold the PFD in `clr` while `sync` is high.

The fourth cell's modulus input is tied high, so its M flop has an inverter as its first stage. The third cell's modulus input is NAND(`mb3`, `n4`), taken from the fourth cell's M flop before its output inverter, which leaves that cell without one.

| N | First `fb` rise (edge) | Measured at tt |
|---|---|---|
| 12 | 13 | 13 |
| 13 | 14 | 14 |
| 24 | 25 | 25 |

## Output divider

The output divider (`postdiv`) is a ripple chain of three TSPC toggle flops, each clocked by the rising edge of the stage before. The selected stage output is sampled by a flop `r` on the rising edge of `clk`, so every edge of `r` lies on a `clk` edge and a select change can only shorten or lengthen a pulse by whole `clk` cycles. The output gate is

dclk = clk·pass + r

where `pass` and `div` are flops clocked by NOR(`clk`, `dclk`). That clock rises only at a falling `clk` edge while `dclk` is low, so each gate input changes while the path it gates is low.

| sel1 sel0 | Ratio | Sampled by `r` |
|---|---|---|
| 00 | 1 | q1b (held low) |
| 01 | 2 | q1b |
| 10 | 4 | q2b |
| 11 | 8 | q3b |

| Flop | Next state |
|---|---|
| pass | oe and sel = 00 and not div |
| div | oe and a nonzero sel and not pass |

Each gate flop waits for the other to clear, so every change between divide by 1 and a divided clock passes through at least one gate clock cycle with both off, even when `sel` changes inside a setup window. `oe` low clears both and holds `dclk` low.

`div` also runs the chain. While it is low, the first stage's input node is held low (the ring clock still reaches that stage) and the later stages' outputs are held low with their clocks stopped low, so every node of the chain is driven and still for as long as the hold lasts. The held state gives a low input to `r`, so `r` is low within two `clk` cycles of `div` falling and the output gate needs no `div` term. When `div` rises, the first stage toggles on the next rising `clk` edge and `r` can rise no earlier than the edge after that, 1.5 cycles or more after the last divide-by-1 pulse.

In divide by 1 the chain, the select and the input of `r` stay still. The clock inverter, the output gate, the gate clock and the precharge nodes of the `r` and `div` flops still switch.

A select change takes effect within a few output periods. `sel` and `oe` are not synchronised to `clk`, so a change that lands within a flop's setup window can make `r` or a gate flop late by one cycle, but never a runt pulse.

## Output buffer

The output buffer (`outbuf`) is two inverters with a taper of 4 (1.5/3.3 µm, then 6/13.2 µm), which keeps the 50 fF edges under 100 ps at ss_hot.

## Testbenches

| Bench | Figures |
|---|---|
| fbdiv | `ratio_24`, `ratio_12`, `ratio_13` at 1.2 GHz, `latency_cycles` (first `fb` edge after `sync` falls, N = 24), `fmax_ok` (three periods of N = 24 at 1.4 GHz and full swing) |
| postdiv | `div_1` to `div_8`, `min_pulse_ps` over a run with every ratio, a select change each way and an `oe` toggle, `div1_high_ps` and `div1_low_ps`, `dclk_oe_low_v`, `power_div1_uw` (the block's own supply in divide by 1 at 1.2 GHz), `chain_swing_div1_v` (largest swing of a chain output in divide by 1) |
| outbuf | `rise_ps`, `fall_ps` (10 to 90%), `duty_pct`, `power_mw` at 1.2 GHz into 50 fF |

No runt pulse means that `min_pulse_ps` stays within 2 ps of `clk_half_ps`, the narrowest half period at the input. The schematic figures below are from the postdiv and fbdiv testbenches.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| postdiv `min_pulse_ps` | 412.1 | 411.6 | 414.3 |
| postdiv `clk_half_ps` | 409.1 | 412.5 | 406.3 |
| postdiv `div1_high_ps`, `div1_low_ps` | 412.3, 421.0 | 421.5, 411.8 | 414.5, 418.8 |
| postdiv `power_div1_uw` | 146.7 | 136.0 | 157.4 |
| postdiv `chain_swing_div1_v` | 0.075 | 0.068 | 0.081 |
| fbdiv `ratio_24`, `ratio_12`, `ratio_13` | 24, 12, 13 | 24, 12, 13 | 24, 12, 13 |
| fbdiv `latency_cycles`, `latency_12`, `latency_13` | 25, 13, 14 | 25, 13, 14 | 25, 13, 14 |
| fbdiv `fb_delay_ps` | 75.9 | 100.5 | 59.3 |
| fbdiv `fb_width_cycles` | 2.07 | 2.09 | 2.05 |
| fbdiv `fmax_ok` (1.4 GHz) | 1 | 1 | 1 |

| Block | Transistors |
|---|---|
| fbdiv | 150 |
| postdiv | 94 |

## Design failures

### First fb edge depended on N

The first cut reset every flop of the chain low. The fbdiv bench then gave the first `fb` edge 16 cycles after `sync` for N = 24 and 8 cycles for N = 12 and 13, because the swallows of a cycle happen after its modulus pulse and the all-low state skips them. A behavioural model of the chain showed that no reset state of the flops alone gives N plus a constant, except the end-of-cycle state with `fb` held high, which is now the reset state.

### Divide-by-1 duty below half a period

The first postdiv bench at tt gave `min_pulse_ps` = 362 against a 409 ps low phase at the input, in divide-by-1 mode (high 362 ps, low 471 ps). The rise of `dclk` through the two series pfets of the output gate was slower than its fall. The clk pair of the pull-up was widened to 3.36 µm and the `clkb` inverter doubled.

### Short low phase at a select change, ss_hot

After the duty fix the postdiv bench gives `min_pulse_ps` = 408 at tt and 412 at ff_cold, each within 2 ps of the narrowest half period of the input clock. At ss_hot it gave 392, on the low phase where divide by 1 hands over to divide by 2 (12.3 ns into the run), because `r` could rise on the first `clk` edge after `pass` cleared, and the `r` path through its flop reaches `dclk` about 25 ps sooner than the `clk` path does. One more gate on `r` would have covered this one case. The held chain covers it structurally instead, because `r` now rises at least 1.5 cycles after the last divide-by-1 pulse, and the interlock between `pass` and `div` covers a select change inside a setup window.

### Chain running in divide by 1

The first cut clocked the ripple chain from `clk` whatever the select, so in divide by 1 all three stages toggled for nothing. The postdiv bench gave `power_div1_uw` = 177.1 at tt. With the chain held through `div` it gives 146.7, and `chain_swing_div1_v` falls from 2.05 to 0.075 V (coupling only).

### Short divide-by-1 low phase, ss_hot

Dropping the `div` term from the output gate left the `rb` device (0.84 µm) alone in series with the `clkb` device on the pull-down, where the first cut had two in parallel. At ss_hot the fall of `dclk` then lagged its rise by 27 ps and every divide-by-1 low phase was 385 ps against 412 ps at the input. The `rb` device was widened to 1.68 µm, which gives 411.8 ps.

### Duty measure read the wrong edge

At ss_hot the bench's duty measure gave `div1_high_ps` = −386, because it took the third rise and the third fall after 4 ns, and a fall came first. The measure now takes the first fall after the chosen rise and the first rise after that fall.

### The fb flop's output dips at every clk edge

The model bench's edge run of the feedback divider (`edge_fbdiv.sp`, N = 12 at 1.2 GHz, schematic, runs on commits 3f6b49e and 763edaf) shows the retiming flop's output `fbb` falling on every `clk` rise while it holds high, to 0.85 V at tt, 0.67 V at ss_hot and 0.87 V at ff_cold, and recovering within about 100 ps. `fb` rises to 0.04, 0.15 and 0.05 V, so no edge is lost. The cause is the race inside the TSPC back half. While `clk` is low, `y` is precharged high, so N4 is on. When `clk` rises with `x` high, N3 turns on at once, and `fbb` discharges through N3 and N4 until `y` has fallen one gate delay later and turned N4 off, while P2 pulls `fbb` back up. A dip to vdd/2 leaves the `fb` inverter no margin against noise or a supply drop. It is not fixed here. A faster fall of `y` (wider N1 and N2) against narrower N3 and N4, or a small pMOS keeper on `fbb` gated by `fb`, would remove it, and either needs the fbdiv bench rerun at every corner.
