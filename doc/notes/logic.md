# Loop logic

`rtl/ophid_logic.sv` is the reference-clocked logic of the loop. Everything changes on the rising edge of `ref` (`clk`), and `rst_n` resets it asynchronously. It contains the integral filter, a first-order ΣΔ into the DAC, a short start-up sequence, and lock and loss-of-lock detection. Band search, gain trim and the APB registers will drive its preset inputs later.

## Integral filter

The word has 11 integer and 6 fraction bits, so one DAC step is 64 LSBs. At each rising edge of `ref` the logic takes `cnt`, `sign` and `ovr` as the T2D latched them about 0.75 Tref after the previous edge, and the word and the DAC register both move on that same edge. A count therefore reaches the DAC one reference cycle after its PFD edge.

| Converter result | Increment (LSBs) | d for the next result |
|---|---|---|
| `ovr` = 1, any `cnt` | ±(7 · 16 · 2^ki + d) | 64 |
| `cnt` ≥ 7 | ±(7 · 16 · 2^ki + d) | 64 |
| 2 ≤ `cnt` ≤ 6 | ±(`cnt` · 16 · 2^ki + d) | 64 |
| `cnt` = 1 | ±(16 · 2^ki + d) | unchanged |
| `cnt` = 0, sign as the last count-0 result | ±d | unchanged |
| `cnt` = 0, sign reversed | ±d | d / 2, at least 2 |

The sign is + when `sign` is 1 (ring slow). Ki = 2^ki / 4 steps per count, so `ki` = 0, 2 and 3 give 1/4, 1 and 2.

The count-0 step d is gear-shifted. It is one DAC step (64 LSBs) when the loop closes, halves at each reversal of the sign of count-0 results, and stops at its floor of 1/32 step (2 LSBs). A result always moves the word by the d held before it, and the new d applies from the next result. Any `ovr` or count of 2 or more sets d back to 64 and also forgets the last count-0 sign, so the first count-0 result after it never halves d. A count of 1 changes neither d nor the remembered sign. The step register and the remembered sign are reset whenever the filter is not integrating, so the first result that the filter takes after closing moves the word by a whole step. The word is clamped to 64.0 and 1983.0 (4096 and 126912 LSBs), which keeps the ΣΔ output inside codes 64 to 1983. A 6-bit accumulator adds the fraction every cycle, and `dac` is the integer part plus its carry, so over 64 cycles the mean of `dac` equals the word to within 1/64 of a step.

## Sequence

| State | `bias_en` | `gm_fast` | `ring_en` | `sync` `pfd_clr` `t2d_clr` | `oe` | Word |
|---|---|---|---|---|---|---|
| Idle (`enable` low) | 0 | 0 | 0 | 1 | 0 | follows `integ` |
| Bias, `BIAS_CYCLES` cycles | 1 | 1 | 0 | 1 | 0 | `integ`, no integration |
| Hold, `SYNC_CYCLES` cycles | 1 | 0 | 1 | 1 | 0 | `integ`, no integration |
| Run | 1 | 0 | 1 | 0 | `out_en` | integrates |

With `enable` high, the first edge after reset raises `bias_en`. `ring_en` rises `BIAS_CYCLES` edges later (at once for the default of 0), and `sync`, `pfd_clr` and `t2d_clr` fall together `SYNC_CYCLES` edges after that (at once for 0). `gm_fast` bypasses the transconductor's gate filter while the bias settles, and is high exactly while `bias_en` is high and `ring_en` is low.

`hold_up` and `hold_dn` hold the pump on for the gain trim, which is not part of the logic yet. They are 0 in every state unless the `PUMP_HOLD` parameter is set, in which case `hold_up` (`PUMP_HOLD` > 0) or `hold_dn` (`PUMP_HOLD` < 0) is high during Hold, while the ring runs with the loop open. The filter skips the first result after the clears fall, because that result was latched while the converter was still cleared. The codes (`band`, `icp`, `ratio`, `n`, `sel` from `post`) follow the preset inputs, and `cal` is 0.

With `CLOSED` = 1 the logic leaves reset already in Run, so the loop is closed from the first edge. This mode is meant for the transistor lock run, which starts from preset node voltages. Until the first edge after reset, `word` and `dac` show the `integ` preset through a multiplexer, so every register still resets to a constant.

## Rules for the sequencer

The sequencer, band search, gain trim, standby and wake come with the next part of the logic. They must keep these rules, which came out of the second review of the plan.

* The glitch-free output gate closes before any calibration (loss of lock, `ctrl.recal`) and before a change of `conf.n` takes effect, and on wake. It opens only after lock is declared, because a band search runs the ring up to 38% fast for 16 reference cycles.
* On wake the logic counts the ring for 16 reference cycles at the held codes and corrects the word with the stored Kdac before the loop closes, because a part that cooled or warmed in standby can wake several percent off frequency, which the converter's full scale cannot pull in within 2 µs.
* The band spacing, temperature drift and supply drift at a fixed code are budgeted against the clamped DAC range of ±18.7%, not the unclamped ±20%.

## Status

| Output | Meaning |
|---|---|
| `locked` | set after 64 consecutive results with `cnt` = 0 and no `ovr`, cleared by any `ovr`, by `lol` or by leaving Run. The gear rule leaves it unchanged |
| `lol` | set after 8 `ovr` results in a row, or 64 cycles with the word at 64.0 or 1983.0, held until Run is left |
| `word[16:0]` | the word that `dac` is currently built from |

## Cosimulation with ngspice

`benches/cosim/ophid_cosim.sv` wraps the logic for `d_cosim` with Icarus. It ties `enable` and `out_en` high and sets the presets from parameters.

| Parameter | Default | Drives |
|---|---|---|
| `BAND`, `ICP`, `RATIO`, `INTEG`, `N`, `POST` | 16, 32, 16, 1024, 24, 0 | presets |
| `KI` | 2 | `ki` |
| `CLOSED` | 0 | closed from reset |
| `SYNC_CYCLES` | 16 | hold length |
| `BIAS_CYCLES` | 0 | bias wait before the ring starts |
| `PRESET_BIAS` | 0 | `bias_en` high from time 0 (`gm_fast` is not raised, because the operating point settles the bias) |
| `PUMP_HOLD` | 0 | `hold_up` (1) or `hold_dn` (−1) during Hold |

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

Each vector binds to the instance's nodes from its top bit down, so list `din[13]` first and `dout[0]` last. The inputs go through an `adc_bridge` and the outputs through a `dac_bridge` (set the bridge delays to 10 ps and the edges to 50 ps, because both default to 1 ns).

```
alogic [d_ovr d_sign d_cnt9 d_cnt8 d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_rst_n d_ref]
+ [d_spare1 d_spare0 d_lol d_locked d_gm_fast d_hold_dn d_hold_up d_oe d_sel1 d_sel0 d_bias_en d_ring_en d_pfd_clr d_t2d_clr d_cal d_sync
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_band4 d_band3 d_band2 d_band1 d_band0
+  d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] null ophid
```

Hold `rst_n` low from time 0 and release it before the first rising edge of `ref`. The presets appear on the outputs within the model delay of time 0.

The smoke deck runs 30 reference cycles with a count of 3, a change of sign and two `ovr` results, so d stays at one step throughout. It must print `dac_final = 944`, `n_final = 24`, `flags_final = 0` (`hold_up`, `hold_dn`, `gm_fast` and the spares all low) and `smoke: pass`. ngspice exits with 0 either way, so read the last line.

```
iverilog -g2012 -s ophid_cosim -P ophid_cosim.INTEG=1000 -P ophid_cosim.SYNC_CYCLES=4 \
    -o build/cosim/smoke.vvp benches/cosim/ophid_cosim.sv rtl/ophid_logic.sv
ngspice -b benches/cosim/smoke.sp
```

## Filter test

`python -m pytest tests/test_filter.py` from the project root builds the logic with `CLOSED` = 1 under `build/filter_test` and runs eight cocotb cases on Icarus (`tests/filter_tb/filter_cases.py`) in a few seconds. It fails when `iverilog`, `vvp` or cocotb is missing. A Python model of the word, the gear and the ΣΔ is checked at every edge, and the word and `dac` must hold between a new result and the edge that samples it.

| Case | Checks |
|---|---|
| increments | `cnt` 0, 1, 3, 7, 8, 1023 and `ovr` with `cnt` 0, 3, 1023, both signs, Ki = 1/4, 1, 2 |
| latency | a single count moves the word and `dac` on the edge that samples it, and only once |
| gear_halving | d = 64 after closing, no halving without a reversal, 64, 32, 16, 8, 4, 2 and no lower, both starting signs |
| gear_reset | d = 64 after `ovr` and counts 2, 7, 1023, the forgotten sign, a count of 1 keeping d and the sign |
| gear_count_steps | Ki · c + d for c = 1 to 7 at d = 64 and d = 2, both signs, Ki = 1/4 and 1 |
| clamp_limits | 64.0 and 1983.0 under full-scale steps, the release by one relay step, presets outside the range |
| sigma_delta_mean | 64-cycle mean of `dac` against the word for fractions 2, 22, 42, 62 and a ramp, with d at its floor |
| lock_flags | `locked` on the 64th zero result and cleared by `ovr`, `lol` on the 8th `ovr` and the 64th cycle at the clamp |

`tests/test_cosim.py` also builds the wrapper under Icarus with `BIAS_CYCLES` = 3 and `SYNC_CYCLES` = 2 and decodes the 48-bit vector at reset and at eight edges, for `PUMP_HOLD` = 1 and −1 and for `PRESET_BIAS` = 1. Every field must sit at its bit, and the first count-0 result after closing must move `dac` down by exactly one step.

## Design failures

### Fixed count-0 step left the preset error in place

With d fixed at 1/32 of a step, the first transistor lock run at tt (schematic, `signoff sim` bench `loop`) sat at 147 ps after 20 cycles, because 0.1% of frequency is about 5 DAC steps and the relay needed some 160 cycles for it. A count of 1 moved the word by Ki alone, less than d, so the relay also parked the error near one T2D step. The count-0 step is now gear-shifted from one step down to 1/32, and every count c ≥ 1 moves the word by Ki · c + d.

### Output vector wider than 32 bits hangs ngspice

The first smoke run never finished, and the ngspice process spun inside the ivlng shim. The shim builds its bit mask from the port width in one 32-bit word, so a 45-bit port loses its upper word and never clears bits 13 to 31 of the lower one. The wrapper now drives the vector as two ports, `dout[47:32]` and `dout[31:0]` in that order, which bind to the same node list as a single `dout[47:0]`.

### Unreported d_cosim output delay

The outputs first followed their inputs by 1 ns, which is a twentieth of a reference cycle. The `delay` parameter of the `d_cosim` model defaults to 1 ns, like the XSPICE bridges. The `.model` line now sets `delay=10p`.
