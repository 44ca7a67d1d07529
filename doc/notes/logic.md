# Loop logic

`rtl/ophid_logic.sv` is the reference-clocked logic of the loop. Everything changes on the rising edge of `ref` (`clk`), and `rst_n` resets it asynchronously. The top module `ophid_logic` contains the start-up sequencer with band search and gain trim, the integral filter with its first-order ΣΔ (`ophid_filter`), lock and loss-of-lock detection, standby and wake, the output gate, a serial divider for the trim arithmetic (`ophid_divider`) and the APB register block (`ophid_registers`). All modules sit in the one file, because the lock run compiles only that file with the cosim wrapper. The APB runs on `ref`.

## Cold start

With `ctrl.enable` set (its reset value), the sequencer runs these steps after reset.

| Step | Outputs | Length |
|---|---|---|
| Bias wait | `bias_en`, `gm_fast` | 100 cycles (2 µs), `BIAS_CYCLES` |
| Ring start | `ring_en`, band 16, DAC at 1024, pump and T2D cleared | 5 cycles |
| Band search | five counts, one per band bit, then the uncounted neighbour | 19 cycles a count |
| Band choice | the band whose preset lies nearer mid-window | two divisions |
| Kdac | counts at the preset − 128, + 128, + 128 and − 128 | four counts |
| Preset correction | preset moved by the measured Kdac | one division |
| Kprop | counts with `hold_up`, `hold_dn`, `hold_dn` and `hold_up` at pump code 4 | four counts of 32 cycles |
| icp, m, Ki | written for α = 0.20 and ζ = 1.2 | two divisions |
| Divider phase reset | `sync`, `pfd_clr`, `t2d_clr` high at the preset | `SYNC_CYCLES` (2) |
| Closed loop | clears low, count-0 step at one DAC step | until lock |

Each count raises `cal` with `t2d_clr` for two cycles, releases `t2d_clr` at a `ref` edge, drops `cal` 16 edges later and reads `cnt` on the next edge, as the T2D's cal mode expects. The Kprop counts run for 32 edges instead (`KPROP_COUNT_CYCLES`), because their difference is small. A band count is compared with 16·N (a higher band is slower). A count of 0 means the ring does not run and stops the sequencer in cal_fail.

The search sets the band bits from the top, keeping a bit while the count is at least 16·N. It ends on the slowest band that still runs at or above N·50 MHz at mid-code and its slower neighbour, and counts whichever of the two it has not counted yet. The preset of each is 1024 + (16·N − count)·5120 / count, the linear code for N·50 MHz with a nominal gain of 40% over the 2048 codes, and the one nearer 1024 is kept.

A preset outside the guard window (codes 256 to 1791) steps to the next band (slower below 256, faster above 1791), counts it at mid-code and presets again. A step that reverses an earlier one, or runs off band 0 or 31, stops in cal_fail, because then no band fits.

Each gain is counted four times in the order A, B, B, A, so that a ring that drifts linearly during the trim cancels out. For Kdac, A is the preset − 128 and B the preset + 128. For Kprop, A is `hold_up` and B is `hold_dn`, with the word at the preset. When the two A counts differ by more than one count and by more than 1/8 of the single-pair difference, that is when 16·|A1 − A2| > |ΔB − ΔA| in the sums below, the ring has moved during the trim (a supply step, for example), and the four counts are taken again. A spread of one count is the counter's own quantization and is accepted. The fourth set of counts that still disagrees stops in cal_fail. A step that falls between the two B counts cancels exactly, and one that falls anywhere else leaves at most 1/16 of the difference after the check.

The Kdac sums give ΔC = (C+1 + C+2) − (C−1 + C−2), a difference over two windows of 16 cycles. A Kdac sum below 2·16·N/80 or above 2·16·N/5 stops in cal_fail. Otherwise the preset moves by (4·16·N − ΣC)·128 / ΔC, where ΣC is the sum of all four counts, and the guard check runs again on the result. The pump sums give ΔP = (Cup1 + Cup2) − (Cdn1 + Cdn2), a difference over two windows of 32 cycles, which must lie within 24 to 512. The Kprop counts of the model and loop benches at every corner, N and preset were 27 to 123 in one pair of 32-cycle windows, so this range allows half the smallest and twice the largest. The codes are then the integer form of the sizing of the lock run:

| Code | Value | Range |
|---|---|---|
| `icp` | round(102.4·N / ΔP), computed as (1024·N + 5·ΔP) / (10·ΔP) | 1 to 63, else cal_fail |
| `ki`, `ratio` | the smallest `ki` of 0 to 4 for which m = ((9·ΔC << ki) + 16) >> 5 lies in 8 to 31 | none fits is cal_fail |

These follow from α = Kprop·Icp·Tref / N with Kprop counted through 4 pump LSBs each way over 64 cycles, and β = Ki·(64/m)·Kdac·Tref = (α / 2ζ)² = 1/144 with Ki = 2^ki / 4 steps per count. `model/trim.py` (`trim_counts`, `counted_codes`) computes the same integers from the same sums, and `tests/cases/trim_rtl.py` compares the two at three cold starts.

## Integral filter

The word has 11 integer and 8 fraction bits, so one DAC step is 256 LSBs. The number of fraction bits is the localparam `FRACTION` of the package `ophid_word`, and every place that packs or unpacks the word uses it. At each rising edge of `ref` the logic takes `cnt`, `sign` and `ovr` as the T2D latched them about 0.75 Tref after the previous edge, and the word and the DAC register both move on that same edge. A count therefore reaches the DAC one reference cycle after its PFD edge.

| Converter result | Increment (LSBs) | d for the next result |
|---|---|---|
| `ovr` = 1, any `cnt` | ±(7 · 64 · 2^ki + d) | 256 |
| `cnt` ≥ 7 | ±(7 · 64 · 2^ki + d) | 256 |
| 2 ≤ `cnt` ≤ 6 | ±(`cnt` · 64 · 2^ki + d) | 256 |
| `cnt` = 1 | ±(64 · 2^ki + d) | unchanged |
| `cnt` = 0, sign as the last count-0 result, 16th of one sign in a row | ±d | 2 · d, at most 256 |
| `cnt` = 0, sign as the last count-0 result, otherwise | ±d | unchanged |
| `cnt` = 0, sign reversed | ±d | d / 2, at least 2 |

The sign is + when `sign` is 1 (ring slow). The count-0 step d starts at one DAC step when the loop closes or wakes, halves at each reversal of the sign of count-0 results, and stops at 1/128 of a step (2 LSBs) after seven reversals. A 4-bit counter (`same_run`) counts the count-0 results of one sign since the last reversal or doubling, and on the 16th in a row d doubles, up to one step, and the count starts again. A reversal sets the count to 1 (the reversing result itself), and a count of 1 leaves it and d alone. Any `ovr` or count of 2 or more sets d back to 256, clears the count and forgets the last count-0 sign. The filter skips the first result after the clears fall, because that result was latched while the converter was still cleared. The word is clamped to 64.0 and 1983.0, and an 8-bit accumulator adds the fraction every cycle, so the mean of `dac` over any 64 cycles equals the mean word to within 1/64 of a step. During calibration the sequencer loads the word with each code that it counts at, so `dac` shows that code exactly. A load wins over a result on the same edge.

The converter's result arrives only a quarter period before the edge that uses it, so the filter forms the word, the accumulator and the DAC code of every possible result ahead of it, 16 in all (sign and saturated magnitude), from registered values alone. The result then only selects one of them, first by `cnt[2:0]` and then by the saturation of a large count or `ovr`, and last by `sign`. A Yosys equivalence check (`equiv_make`, `equiv_simple`, `equiv_induct`) proved this filter equal to the earlier one, which computed the same sum after the result, at every register and output.

In lock d sits at its floor, and the floor sets the relay's gain. The floor of 1/128 is the coarsest that keeps the peaking under 2 dB with room for the model's spread, and it puts the integral corner at 2 to 3 times that of the earlier floor of 1/256. A drift or a preset error holds the count-0 sign on one side, so d doubles every 16 cycles until the relay follows, which removes a 0.05% offset in 68 to 79 cycles instead of 465 to 890 and follows a ramp of 8% over 200 µs within about 40 ps. The run of 16 is the shortest that the relay's noiseless limit cycle never completes, so it leaves the wander alone. The sweep that sets both numbers is in the loop model's notes (section Count-0 step in lock). The gear costs 38 cells of the synthesized logic (8440 against 8402).

## Lock and loss of lock

| Event | Rule | Action |
|---|---|---|
| Lock | 64 results in a row with `cnt` = 0 and no `ovr` | `locked`, `status.cal_done`, the gate opens, `lol` clears |
| Loss of lock | `ovr`, or two results in a row with `cnt` ≥ 2, while locked | `locked` falls, `lol` and `status.lol` rise, the loss count goes up by one |
| Slew | `ovr` with the word inside its clamp | full-scale step with the arbiter's sign, loop stays closed |
| Lost feedback | a result with `ovr` and `cnt` = 0 | gate closed, full calibration at once |
| Slew that cannot end | 64 cycles with the word at 64.0 or 1983.0, or an `ovr` run longer than a slew across the clamp range | gate closed, full calibration |
| No lock | 511 cycles after closing without lock | full calibration |
| Failure | third calibration in a row started by one of the three rows above | cal_fail, ring off, gate closed |

A supply step of 50 mV moves the ring by a few percent, and the band and the trim are still right, so an `ovr` run only slews the word until the count falls back inside full scale. Each `ovr` result after the first moves the word by 7·64·2^ki + 256 LSBs, so a slew across the whole clamp range (1919 codes) takes 698, 427, 240, 128 and 67 results at `ki` = 0 to 4. A longer run of `ovr` cannot be a slew, and it restarts the calibration.

A cycle with no fb edge leaves up on through the converter's whole window, so the converter neither discharges nor counts and reports `ovr` with `cnt` = 0. An error that ends inside the window reads `ovr` with the count that its discharge reached by the close, which is at least one unless the error ends within about one ring cycle of the close. The logic therefore takes `ovr` with `cnt` = 0 as lost feedback and calibrates at once, because a stopped fb would otherwise slew the word to its clamp with the gate open. An fb edge within about one ring cycle of the window's close (0.75 Tref) or later reads the same way. A supply step does not come near it, because the proportional path holds the error of a 4% step to a few nanoseconds while the word slews. The per-cycle plant of the logic bench gives `ovr` with `cnt` = 0 for a missing fb edge and for an error beyond the window. The converter's own testbench reads both cases on transistors (fb stopped, and fb 19 ns after an up edge): `ovr` with a count of 0 at tt, ss_hot and ff_cold in the CI run on commit 98766c8, and the `t2d_lost_fb` row now judges it (schematic).

`lol` is live: it rises with the loss and stays high through any calibration until lock is declared again. `status.lol` is sticky until you write 1 to it, and `status.losses` counts every loss of lock, so you can see an outage that has already ended. The failure count restarts at every lock, at `ctrl.recal`, at a change of `conf.n` and when `ctrl.enable` is cleared. cal_fail is left only through `ctrl.recal`, a new `conf.n` or `ctrl.enable`.

## Standby and wake

Setting `ctrl.standby` closes the gate, freezes the word, holds `pfd_clr`, `t2d_clr` and `sync` high and stops the ring, while `bias_en` and every code stay. Clearing it wakes the loop. The ring restarts at the held codes, and after 5 cycles it is counted for 16 cycles. The word then moves by (16·N − count) times a step per count that the trim stored (131072 / ΔC word LSBs for the two-window ΔC, kept from a division at the end of the trim so that the wake spends no cycles dividing). The divider phase is reset for 2 cycles, and the loop closes with d at one DAC step. A standby request during calibration aborts it, and the next wake calibrates in full, as it does after a change of `conf.n` in standby. Standby during the bias wait repeats the bias wait on wake.

## Output gate

`oe` is high only while the loop is closed, `ctrl.out_en` is set, no `conf.post` change is under way and the gate is open. The gate closes whenever the loop opens (lost feedback, a slew that cannot end, `ctrl.recal`, a change of `conf.n`, standby, cal_fail), and every calibration waits 2 cycles after it closes before any code moves, so the output divider's gate has shut before the band search runs the ring fast. After a calibration the gate opens one cycle after lock is declared. After a wake it opens when the wake count lay within 2% of 16·N and eight results in a row show count 0, or else at lock.

During a slew the loop stays closed and the gate stays open while the word lies within ±5% of frequency of the last locked word. The window is 0.8·N counts of the 16-cycle wake count at the stored step per count, (N · step · 205) >> 8 word LSBs, and the last locked word is the word of the last cycle in lock. A gate that leaves the window closes, and it reopens by the wake rule: eight results in a row with count 0 since it closed, with the word back inside the window, or else at lock. The slew rule closes a gate only after it has been open for four cycles, and a `conf.post` change waits for the same four cycles, so the gate never passes a pulse shorter than four cycles.

A change of `conf.post` holds `oe` low for six cycles and changes `sel` after the third. Three reference cycles cover four output cycles at the slowest output (600 MHz divided by 8).

In override mode the gate follows `ctrl.out_en` from the moment the loop closes, because the codes are yours. A write of `codes` in override mode clears `ctrl.out_en` and reaches the outputs two cycles later, so you must set `ctrl.out_en` again once the loop has settled.

## Register map

The registers are word-aligned (`paddr[4:2]`). Read data and `pslverr` are captured in the setup phase, and `pready` is always high. `pslverr` is set for an unmapped address, a refused `conf.n` and a `codes` write outside override mode.

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x00 | ctrl | 0 | `enable` | RW | 1 |
| | | 1 | `standby` | RW | 0 |
| | | 2 | `recal` (starts a calibration, reads 0) | W | 0 |
| | | 3 | `out_en` | RW | 1 |
| | | 4 | `override` | RW | `PRESET` |
| 0x04 | conf | 4:0 | `n`, 12 to 24 | RW | `PRESET_N` (24) |
| | | 9:8 | `post`, divide by 2^post | RW | `PRESET_POST` (0) |
| 0x08 | status | 0 | `locked` (live) | R | 0 |
| | | 1 | `cal_done`, set at lock, cleared when a calibration starts | R | 0 |
| | | 2 | `cal_fail`, cleared when a calibration starts | R | 0 |
| | | 3 | `n_refused`, set by a refused `conf` write, cleared by a valid one | R | 0 |
| | | 4 | `lol`, sticky loss of lock, cleared by writing 1 | R, W1C | 0 |
| | | 12:8 | `state`, the sequencer state (24 closed loop, 25 standby, 28 cal_fail) | R | 0 |
| | | 17:16 | failures in a row | R | 0 |
| | | 31:24 | `losses`, losses of lock since reset, held at 255 | R | 0 |
| 0x0C | codes | 4:0 | `band` | R, W in override | `PRESET_BAND` (16) |
| | | 10:5 | `icp` | R, W in override | `PRESET_ICP` (32) |
| | | 15:11 | `ratio` (m) | R, W in override | `PRESET_RATIO` (16) |
| | | 26:16 | `integ`, the word's integer part | R, W in override | `PRESET_INTEG` (1024) |
| | | 29:27 | `ki` | R, W in override | `PRESET_KI` (2) |

A `conf` write with `n` outside 12 to 24 is refused whole, so `post` is not written either. A loss of lock on the same edge as a write that clears `status.lol` leaves it set. In override mode the sequencer skips the search and trim, and after the bias wait it resets the divider phase for `SYNC_CYCLES` and closes the loop at the codes in the register. A loss of lock does not start a calibration there.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `clk`, `rst_n` | in | 1 | `ref` and the asynchronous reset |
| `psel`, `penable`, `pwrite`, `paddr[4:2]`, `pwdata` | in | 1, 1, 1, 3, 32 | APB |
| `prdata`, `pready`, `pslverr` | out | 32, 1, 1 | APB |
| `cnt`, `sign`, `ovr` | in | 10, 1, 1 | T2D result |
| `dac`, `band`, `icp`, `ratio`, `n`, `sel` | out | 11, 5, 6, 5, 5, 2 | codes |
| `oe`, `sync`, `pfd_clr`, `t2d_clr`, `cal`, `ring_en`, `bias_en`, `hold_up`, `hold_dn`, `gm_fast` | out | 1 | block controls |
| `locked`, `lol`, `word` | out | 1, 1, 19 | live lock, live loss of lock (high from a loss until the next lock) and the filter word |

| Parameter | Default | Function |
|---|---|---|
| `BIAS_CYCLES` | 100 | bias wait |
| `SYNC_CYCLES` | 2 | divider phase reset before the loop closes |
| `PRESET`, `PRESET_BAND`, `PRESET_ICP`, `PRESET_RATIO`, `PRESET_INTEG`, `PRESET_N`, `PRESET_POST`, `PRESET_KI` | 0, 16, 32, 16, 1024, 24, 0, 2 | reset values of `ctrl.override`, `conf` and `codes` |
| `CLOSED` | 0 | leave reset with the loop closed |
| `PUMP_HOLD` | 0 | test setting that drives `hold_up` (1) or `hold_dn` (−1) during the divider phase reset |

`make rtl` lints the file with `verilator -Wall` and synthesises it with Yosys (`read_slang`, `synth -flatten`, `dfflibmap` and `abc` with the kit's `sky130_fd_sc_hd__tt_025C_1v80` Liberty, `check -assert`). It prints 5621 cells (46147 µm², `stat -liberty`). The slew window's multiplier, the trim's extra count registers and the lock-loss counters added about 1250 cells to the 4366 of the two-count trim.

## Cosimulation with ngspice

`benches/cosim/ophid_cosim.sv` wraps the logic for `d_cosim` with Icarus. It sets `PRESET` = 1 with the codes from its parameters and ties the APB off, so the registers leave reset in override mode with `ctrl.enable` and `ctrl.out_en` set. The logic then waits `BIAS_CYCLES` (0 by default), holds the divider for `SYNC_CYCLES` and closes the loop. This preset mode gives the same 48-bit vector as the logic before the sequencer was added, edge for edge, which was compared over 4000 random converter results for five parameter sets in Icarus.

| Parameter | Default | Drives |
|---|---|---|
| `BAND`, `ICP`, `RATIO`, `INTEG`, `N`, `POST` | 16, 32, 16, 1024, 24, 0 | preset codes |
| `KI` | 2 | `ki` |
| `CLOSED` | 0 | closed from reset |
| `SYNC_CYCLES` | 16 | hold length |
| `BIAS_CYCLES` | 0 | bias wait before the ring starts |
| `PRESET_BIAS` | 0 | `bias_en` high from time 0 (`gm_fast` is not raised, because the operating point settles the bias) |
| `PUMP_HOLD` | 0 | `hold_up` (1) or `hold_dn` (−1) during the hold |

| Bits | Input `din[13:0]` |
|---|---|
| 0, 1 | `ref`, `rst_n` |
| 11:2 | `cnt[9:0]` |
| 12, 13 | `sign`, `ovr` |

| Bits | Output `dout[47:0]` |
|---|---|
| 10:0 | `dac` |
| 15:11, 21:16, 26:22, 31:27 | `band`, `icp`, `ratio`, `n` |
| 32, 33, 34, 35 | `sync`, `cal`, `t2d_clr`, `pfd_clr` |
| 36, 37, 39:38, 40 | `ring_en`, `bias_en`, `sel`, `oe` |
| 41, 42, 43 | `hold_up`, `hold_dn`, `gm_fast` |
| 44, 45, 47:46 | `locked`, `lol`, 0 |

Build one `.vvp` for each corner from the project root, with `-P` for every parameter that differs from its default:

```
mkdir -p build/cosim
iverilog -g2012 -s ophid_cosim -P ophid_cosim.INTEG=1000 -P ophid_cosim.CLOSED=1 \
    -o build/cosim/ophid_cosim.vvp benches/cosim/ophid_cosim.sv rtl/ophid_logic.sv
```

The `.model` names the shim and passes the `.vvp` path, which is resolved from the directory ngspice runs in. Set `delay`, because it defaults to 1 ns on every output.

```
.model ophid d_cosim simulation="ivlng" sim_args=["build/cosim/ophid_cosim.vvp"] delay=10p
```

Each vector binds to the instance's nodes from its top bit down, so list `din[13]` first and `dout[0]` last. The inputs go through an `adc_bridge` and the outputs through a `dac_bridge` (set the bridge delays to 10 ps and the edges to 50 ps, because both default to 1 ns). `benches/cosim/smoke.sp` shows the whole instance. Hold `rst_n` low from time 0 and release it before the first rising edge of `ref`.

The smoke deck runs 30 reference cycles with a count of 3, a change of sign and two `ovr` results, so d stays at one step throughout. It must print `dac_final = 944`, `n_final = 24`, `flags_final = 0` and `smoke: pass`. ngspice exits with 0 either way, so read the last line.

## Tests

`python -m pytest tests/test_filter.py` builds `ophid_filter` alone under `build/filter_test` and runs ten cocotb cases (`tests/filter_tb/filter_cases.py`) against a Python model of the word, the gear and the ΣΔ at every edge: increments, latency, gear halving and reset, count steps, clamp limits, ΣΔ mean, the lock flags (lock, loss of lock by `ovr` and by two wide counts, `lol` held through an open loop until the next lock, and the restart thresholds), the gear's doubling (from the floor to one step in runs of 16, a run restarted by a reversal, kept by a count of 1 and cleared by a count of 2), and 3000 random results at each of three `ki` against the loop model's own filter (`model/logic.py`), word and DAC code at every edge. `tests/test_cosim.py` decodes the wrapper's 48-bit vector at reset and at eight edges for `PUMP_HOLD` = ±1 and `PRESET_BIAS` = 1, and runs the smoke deck in ngspice.

The logic bench is run from the project root as `python3 benches/logic_bench.py`. It runs the reset test, then fourteen cocotb cases on Icarus around the loop model's per-cycle plant (`model/plant.py`), and prints `failures`, `reset_unknowns`, `cold_lock_us`, `slew_relock_us` and `ramp_locked_above_us`. A case that leaves no record counts as one failure. It takes about 5 minutes on one core.

The plant answers every reference cycle with the T2D result that the transistor blocks would give, from the loop model's equations (see the loop model notes, section "RTL sequence around the model"). The bench runs with no corner, so it cannot fit the blocks, and it uses the model's nominal parameters (`plant.nominal_params()`). These are round figures of the tt fits and not a corner's fit. At the presets of the trim they give Kdac and Kprop 4% to 20% below the tt fits of the model bench, so the trim arithmetic is exercised away from the exact tt design point. Every cycle the bench checks that `oe` is never high while the loop is open or the ring is more than 2% off N·50 MHz (5% while a supply step is slewed, as the slew rule allows, and the step itself in `slew_window`), that no code moves and `sel` never changes within three cycles of `oe` high, and that no `oe` pulse is shorter than four cycles.

| Case | Checks |
|---|---|
| `cold_start` | lock at N = 12 and 24 within 30 µs, status, word inside the guard window, α and ζ on the plant within 20% of 0.20 and 1.2, gate open, error under 100 ps |
| `speed_sweep` | ring speed 0.70 to 1.30 in 0.5% steps at N = 12 to 24: lock with the word inside the guard window, or cal_fail where no band of the scaled ring reaches N·50 MHz inside the guard window (either within 4 codes of a guard edge) |
| `calibration_fails` | dead ring, ring at 0.4, no proportional gain, converter stuck at `ovr` (three losses of lock): cal_fail, ring off, gate closed |
| `lock_loss` | fb stopped and a cycle slip of 0.45 Tref after lock at N = 12: lock dropped within 8 cycles, gate closed, relock after the slip |
| `standby_wake` | standby in the band search and a full calibration on wake, wakes after +1% and −4% ring shifts with the codes kept, gate opening time |
| `conf_changes` | `conf.post` with gating and reopening, `conf.n` 24 to 18 with a full calibration, N = 11, 25, 31 refused and flagged, `ctrl.recal` |
| `override_codes` | `codes` read back, writes refused outside override, override writes reach the outputs with the gate closed |
| `reset_mid_sequence` | reset in the band search, the gain trim and the closed loop, outputs at reset values, lock after release |
| `temperature_ramp` | ring slowed by 5% and back over 2000 cycles each way while locked, with no cycle unlocked and the error under 200 ps |
| `slow_ramp` | ring sped up by 8% and, after a fresh lock, slowed by 8% over 200 µs (10000 cycles) at N = 12 while locked, then held for 500 cycles: the error stays above 100 ps with `locked` high for at most 2 µs in a row, and the loop ends locked |
| `supply_steps` | ring speed steps of −4.2% and +4.2% while locked at N = 12 and 24: `locked` falls, live `lol` rises and clears at relock, no calibration, `status.lol` set and one loss counted, then cleared by a write |
| `slew_window` | a ring speed step of −9% while locked at N = 24, larger than the ±5% window: the gate shuts during the slew and opens again at lock, no calibration |
| `feedback_stop` | fb stopped after lock at N = 12 and 24 with the output divider at 1 and 8: gate shut within two cycles, calibration restarted, `status.lol` and one loss, lock again once fb returns |
| `trim_steps` | a ring speed step of −4.2% and +4.2% halfway through the first A and the first B count of the Kdac and of the Kprop trim at N = 12 and 24: lock, α and ζ on the plant within 20% of 0.20 and 1.2, recounts |

The bound of `slow_ramp` is the relock row's 2 µs: a wake may take that long to bring the error within 100 ps, so a locked loop may not hold a larger error for longer while it reports lock. A relay that cannot follow the ramp holds the error near one T2D step (150 to 230 ps) for most of the ramp, far past the bound.

The ring speed step of `supply_steps` and `trim_steps` stands for a 50 mV supply step. The vco bench does not print the supply pushing yet, so the step is sized from the first cut's worst, 994 MHz/V at ss_hot (design review, finding L13), which is 50 MHz or 4.2% at 1.2 GHz. The first cut's 10 to 14% over 1.71 to 1.89 V gives at most 3.9% in any band for 50 mV, so the same relative step serves N = 12.

The reset test (`tests/logic_tb/reset_tb.sv`) holds reset with every input at X, then at 0 and at 1, and releases it with the bus idle. It counts the output bits of the product settings and of the preset mode that are ever X or Z.

Results of `signoff sim signoff/ophid.toml logic` (RTL around the model with its nominal parameters, no corner), on commit aaff533 with the count-0 step's floor at 1/128 and its doubling after 16 results of one sign. The column before is the same bench on commit d9e8088 (floor 1/256, no doubling) with the `slow_ramp` case added.

| Figure | Before | Now |
|---|---|---|
| `failures` | 2 (`slow_ramp`) | 0 |
| `reset_unknowns` | 0 | 0 |
| `cold_lock_us` (N = 12, 24) | 13.30, 13.16 | 13.30, 13.16 |
| α, ζ after trim at N = 12 | 0.204, 1.20 | 0.204, 1.20 |
| α, ζ after trim at N = 24 | 0.198, 1.22 | 0.198, 1.22 |
| speed sweep | 1573 locked, none in cal_fail | 1573 locked, none in cal_fail |
| lock dropped after fb stop, after the slip | 2, 2 cycles | 2, 2 cycles |
| wake +1%: gate open, within 100 ps | 0.80 µs, 0.80 µs | 1.28 µs, 1.28 µs |
| wake −4%: gate open, within 100 ps | 2.20 µs, 2.20 µs | 2.20 µs, 2.20 µs |
| worst error in the temperature ramp | 102.4 ps | 98.8 ps |
| slow ramp +8% and −8% at N = 12: worst error | 193.3, 233.5 ps | 27.0, 42.1 ps |
| slow ramp: longest time above 100 ps with `locked` high (`ramp_locked_above_us`) | 207.04, 207.00 µs | 0, 0 µs |
| slow ramp: cycles unlocked | 0, 0 | 0, 0 |
| `slew_relock_us` after −4.2% and +4.2% steps at N = 12 | 2.48, 2.32 µs | 2.48, 2.32 µs |
| `slew_relock_us` after −4.2% and +4.2% steps at N = 24 | 3.48, 3.12 µs | 3.48, 3.12 µs |
| worst error during those slews (N = 12, N = 24) | 3.50 and 3.13 ns, 3.90 and 3.49 ns | 3.50 and 3.13 ns, 3.90 and 3.49 ns |
| calibration during a slew, gate shut during a slew | never, 0 cycles | never, 0 cycles |
| −9% step at N = 24: gate shut, open again | 109 cycles after the step, at lock 6.60 µs after it | 109 cycles, at lock 6.58 µs after it |
| gate shut after fb stopped (N = 12 and 24, ÷1 and ÷8) | 2 cycles in all four | 2 cycles in all four |

Before the change the ramp held the error above 100 ps with `locked` high from the first microseconds of the ramp to the end of the run. The +1% wake now opens its gate at lock, 64 cycles after the wake, and no longer 8 count-0 results after the count. Its error is within 100 ps by then in both runs, and the row's 2 µs holds, but the 8-result rule no longer fires on the nominal plant, which the RTL wakes of the model bench do not show (its `relock_us` did not change). The Python wake of the same plant at N = 24 (+1%, four release phases) reaches 8 count-0 results in a row after 24 to 32 cycles under both rules, so the filter's rule alone does not explain it. The cause was not taken apart.

The relock time of a slew runs from the step to lock declared again, and 64 of its cycles (1.28 µs) are the lock rule itself. The four-count trim adds two Kdac counts of 16 cycles and two Kprop counts of 32 cycles to every calibration, so the cold starts took 2.48 µs (N = 12) and 2.12 µs (N = 24) longer than the 10.90 and 11.42 µs of the two-count trim in the same bench. The −4% wake opens the gate at lock, because its count lies outside 2% of 16·N.

With the planted fault `gate_without_wake_count` applied, the same bench reported `failures` = 3: the gate opened before lock in both cold starts and in the −4% wake.

## Design failures

### Fixed count-0 step left the preset error in place

With d fixed at 1/32 of a step, the first transistor lock run at tt (schematic, `signoff sim` bench `loop`) sat at 147 ps after 20 cycles, because 0.1% of frequency is about 5 DAC steps and the relay needed some 160 cycles for it. A count of 1 moved the word by Ki alone, less than d, so the relay also parked the error near one T2D step. The count-0 step is now gear-shifted from one step down to 1/32, and every count c ≥ 1 moves the word by Ki · c + d.

### Slow drift passed as lock

With the count-0 step's floor at 1/256 of a DAC step, the `slow_ramp` case held the error at up to 193 ps (+8%) and 234 ps (−8%) with `locked` high for the whole 207 µs of ramp and hold (logic bench, nominal plant, commit d9e8088 with the case added). The ramp needs about 9 word LSBs a cycle at N = 12, the relay gave 1, and the error settled near one T2D step, where counts of 1 and 0 alternate and neither drops lock. The count-0 step now doubles after 16 count-0 results of one sign, down to a floor of 1/128, and the same case reads 27 and 42 ps with no time above 100 ps.

### ΣΔ case could not reach its fractions

The filter case `sigma_delta_mean` walked the word to four set fractions with count-0 results of one sign at the floor. With the doubling those runs moved d up after 16 results, and the walk stepped past its targets. The case now moves the fraction by 0, 3, 8 and 13 floor steps after the gear reaches its floor, short of a run, and checks the ΣΔ mean at the fractions it lands on.

### Output vector wider than 32 bits hangs ngspice

The first smoke run never finished, and the ngspice process spun inside the ivlng shim. The shim builds its bit mask from the port width in one 32-bit word, so a 45-bit port loses its upper word and never clears bits 13 to 31 of the lower one. The wrapper now drives the vector as two ports, `dout[47:32]` and `dout[31:0]` in that order, which bind to the same node list as a single `dout[47:0]`.

### Unreported d_cosim output delay

The outputs first followed their inputs by 1 ns, which is a twentieth of a reference cycle. The `delay` parameter of the `d_cosim` model defaults to 1 ns, like the XSPICE bridges. The `.model` line now sets `delay=10p`.

### Override write lost in a running loop

In the logic bench, a `codes` write in override mode moved the band but left the word where the loop had it (923.5 instead of 1500). The filter gave the converter result priority over a load, and the load is a one-cycle pulse, so it was dropped whenever the loop was closed. A load now wins over the result of the same edge.

### Override write passed a code jump through an open gate

The same case showed `oe` high while the band changed and the ring ran at 0.92 of N·50 MHz. A `codes` write in override mode now clears `ctrl.out_en` and reaches the codes two cycles later.

### Wake spent half a microsecond dividing

The first wake divided the count error by the Kdac count in the serial divider, which takes 26 cycles, and a +1% wake opened the gate only after 1.76 µs. The trim now stores the word step per count, and the wake takes one multiplication. The gate then opened after 0.90 µs.

### Synthesis check saw the standard cells as undriven

After `dfflibmap` and `abc`, `check -assert` reported 93 wires with no driver, all outputs of mapped cells, because Yosys did not know the cells' port directions. The script now reads the Liberty with `read_liberty -lib` first.

### Pump code above 63 for a slow ring at N = 24

Around the loop model, the speed sweep ended in cal_fail at N = 24 with the ring at 0.70 of its nominal speed, although band 1 reaches 1.2 GHz inside the guard window (logic bench, nominal model parameters). The Kprop count there was 9 (388 − 379), which asks for a pump code of 68, and the 6-bit pump stops at 63, so the trim ended in cal_fail. With a count of 10 the same point gives 61 and locks, so the outcome depends on where the count window falls on the ring's phase. The ring tunes weakly at the top of its fast bands when it is slow, which is the pump and transconductor range problem that the loop model notes report at ss_hot. Kprop is now counted over 32 cycles, which halves the share of one count, and the same point locked in the logic bench (nominal model parameters). Only the speed sweep's own seed was run there, and the pump code at that point is still near 63, so the range problem that the loop model notes report remains.

### First preset below the guard window in the slowest band at ff_cold

Around the fitted model at ff_cold, the cold start at N = 12 ended in cal_fail (model bench, ff_cold, schematic fits). The band search ended on band 31, which counted 230 against 192 at mid-code. The first preset uses the nominal tuning range of 40% over the codes and came to 1024 − 38·5120/230 = 179, below the guard window, so the sequencer tried to step to a slower band and, having none, stopped. The fitted ring tunes about 60% over the codes in band 31 at ff_cold, and the loop model's trim puts N = 12 at code 480 of that band, well inside the window. The guard check of the first preset therefore rejects a band that the Kdac correction would have accepted. The guard check now measures a nominal preset that falls outside the window from the nearer guard edge before it decides, and N = 12 at ff_cold locked in band 31 at word 511.8 (model bench, ff_cold, schematic fits, with Kprop counted over 32 cycles).

### Fourth trim count overwrote the second B count

The first run of the A, B, B, A trim wrote α = 0.418 and ζ = 1.79 at N = 12, and 0.427 and 1.84 at N = 24 (logic bench, `cold_start`, nominal plant). The stage step that stores each count also stored the fourth count (the second A) into the second B, so each gain came out as A1 − B1 alone, half the sum that the arithmetic divides by. The fourth count now stays in `count_value` only, and the same cold starts gave 0.196 and 1.19 at N = 12 and 0.201 and 1.22 at N = 24.

### Output divider change passed a three-cycle pulse

In the logic bench's `feedback_stop` case at N = 12, a `conf.post` write three cycles after lock gave an `oe` pulse of three cycles, because the gate had just opened and the change closed it at once. A `conf.post` change now waits until the gate has been open for four cycles, the same minimum that the slew rule keeps, and the case passed.

### Icarus refused a conditional between two enum values

The first build of the trim stages stopped in Icarus with "This assignment requires an explicit cast" on `pump_hold <= cond ? HOLD_UP : HOLD_DN` and on the same form for the next state, although Verilator and Yosys accepted both. Both are now written as `if` and `else`.

### Converter result too late for the filter at the slow corner

In the stock flow (flow bench, slow corner, 5% derate, after clock tree synthesis) the path from `cnt` through the step, the 21-bit sum, the clamp and the delta-sigma sum into `dac` missed setup by 14 ns, because the converter's result arrives 15 ns after the edge. The filter now sums every result ahead of it and lets the result select one, and that path then met setup in the same stage. The filter cases and the logic bench (`failures` = 0, `reset_unknowns` = 0) pass on it.
