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

While `sync` is high the chain is held in its end-of-cycle state (every A low, every M high) and `fb` is held high. The first cell and the `fb` flop take this state through their D inputs, so `clk` must run for at least four cycles with `sync` high. The later cells are set statically by a small sync device on each flop output, because their clocks stop while the first cell is held.

`sync` is retimed by one `clk` flop before it reaches the first cell. Counting the first `clk` rising edge after `sync` falls as edge 1, `fb` falls at edge 3 and its first rising edge comes on edge N + 1, then every N edges. `fb` rises when `sync` is asserted, so hold the PFD in `clr` while `sync` is high.

| N | First `fb` rise (edge) | Measured at tt |
|---|---|---|
| 12 | 13 | 13 |
| 13 | 14 | 14 |
| 24 | 25 | 25 |

## Output divider

The output divider (`postdiv`) is a ripple chain of three TSPC toggle flops. The selected output (q1, q2 or q3, or 0 for divide by 1) is sampled by a flop `r` on the rising edge of `clk`, so every edge of `r` lies on a `clk` edge and a select change can only shorten or lengthen a pulse by whole `clk` cycles. The output gate is

dclk = clk·pass + r·div

where `pass` (oe with select 00) and `div` (oe with a nonzero select) are flops clocked by NOR(`clk`, `r`). That clock rises only at a falling `clk` edge while `r` is low, so each gate input changes while both paths are low. `oe` low clears both gates and holds `dclk` low.

| sel1 sel0 | Ratio |
|---|---|
| 00 | 1 |
| 01 | 2 |
| 10 | 4 |
| 11 | 8 |

A select change takes effect within two output periods. `sel` and `oe` are not synchronised to `clk`, so a change that lands within a flop's setup window can make `r` or a gate flop late by one cycle, but never a runt pulse.

## Output buffer

The output buffer (`outbuf`) is two inverters with a taper of 4 (1.5/3.3 µm, then 6/13.2 µm), which keeps the 50 fF edges under 100 ps at ss_hot.

## Testbenches

| Bench | Figures |
|---|---|
| fbdiv | `ratio_24`, `ratio_12`, `ratio_13` at 1.2 GHz, `latency_cycles` (first `fb` edge after `sync` falls, N = 24), `fmax_ok` (three periods of N = 24 at 1.4 GHz and full swing) |
| postdiv | `div_1` to `div_8`, `min_pulse_ps` over a run with every ratio, a select change each way and an `oe` toggle |
| outbuf | `rise_ps`, `fall_ps` (10 to 90%), `duty_pct`, `power_mw` at 1.2 GHz into 50 fF |

## Design failures

### First fb edge depended on N

The first cut reset every flop of the chain low. The fbdiv bench then gave the first `fb` edge 16 cycles after `sync` for N = 24 and 8 cycles for N = 12 and 13, because the swallows of a cycle happen after its modulus pulse and the all-low state skips them. A behavioural model of the chain showed that no reset state of the flops alone gives N plus a constant, except the end-of-cycle state with `fb` held high, which is now the reset state.

### Divide-by-1 duty below half a period

The first postdiv bench at tt gave `min_pulse_ps` = 362 against a 409 ps low phase at the input, in divide-by-1 mode (high 362 ps, low 471 ps). The rise of `dclk` through the two series pfets of the output gate was slower than its fall. The clk pair of the pull-up was widened to 3.36 µm and the `clkb` inverter doubled.

### Short low phase at a select change, ss_hot

After the duty fix the postdiv bench gives `min_pulse_ps` = 408 at tt and 412 at ff_cold, each within 2 ps of the narrowest half period of the input clock. At ss_hot it gives 392, on the low phase where divide by 1 hands over to divide by 2 (12.3 ns into the run), because the `r` path through its flop reaches `dclk` about 25 ps sooner than the `clk` path does. This is still open. Delaying `r` by one more gate is the intended fix.
