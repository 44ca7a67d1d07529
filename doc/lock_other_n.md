# Lock at N = 12 and 16

The sign-off runs the lock bench at N = 24 only. The same bench (`benches/loop.py`) runs at any N from 12 to 24, because every window of its decks is sized from the ring's expected frequency (N · 50 MHz) or from the frequency that its trim counted.

## Running at another N

Run it with `make lock N=16 STEP_NS=2` (or `N=12`), which passes N and the step to the bench through `OPHID_LOCK_N` and `OPHID_LOCK_STEP_NS`, because `signoff sim` takes no bench arguments. The runs below passed `--n` and `--step-ns` in the bench's command of a working copy of `signoff/ophid.toml`, which does the same. A run takes about 4500 s of CPU at tt, of which the model's block runs take about 850 s.

## Windows

| Deck | Window | Sized from |
|---|---|---|
| Band search on the tail chain | 20 ns, ring periods 2 to 6 | fixed, and holds a ring down to about 320 MHz |
| Trim in the whole PLL | `int(T · N · 50 MHz / 1.15) − 1` periods after the first rise in each count window of length T | holds a ring up to 15% slower than N · 50 MHz |
| Stand-in ring fit | 8 ns plus seven periods at 0.6 · N · 50 MHz | holds the band's code 256 at two thirds of N · 50 MHz |
| Stand-in divider fit | sync at 6.75 ring periods, then 3 · N + 3 periods, 5 ps step | the fitted ring at N · 50 MHz |
| Preset count in every lock deck | `int(33 ns · f)` periods between 15 ns and the release at 50 ns | the trim's counted frequency f |
| Aim run | 3 ns past the estimated first fb edge, N ring periods and 1.1 ns after the release | the counted frequency |
| Settling run, step run, run from lock | whole reference cycles, as before | the model's settling time, 25 and 12 cycles |
| Time step of every lock deck and the ring fit | 50 points a ring cycle, but never longer than 16.7 ps | the counted frequency, bounded by the PFD, pump and converter |
| Measurements | reference cycles, and 10 ns and 5 ns spans for the tail ripple | the reference |

The PFD, pump and converter stay transistors in every run, and their edges do not scale with the ring, so the time step stays at the 16.7 ps of N = 24 for lower N. The stand-in decks use the default sparse solver, and the transistor decks use KLU. At N = 12 the first fb edge came 1.69 ns after N ring periods from the release, 0.6 ns past the aim run's estimate and still inside its 3 ns margin.

At N = 24 the decks keep their time steps. The ring fit now ends at 17.72 ns instead of 16 ns, and the same fit deck at band 5 and code 256 at tt gave the same tail current (89.94 µA), frequency (995.77 MHz) and edge time (103.2 ps) to every printed digit with either stop time (37 and 40 s of CPU). Each trim count at N = 24 is one period shorter (9, 11, 11, 19, 7 and 19 periods). Recounted from the saved trim waveforms of the CI run on commit 98766c8 at every corner, this moves Kdac by −0.03 to −0.06%, Kprop by at most 0.07% and the preset frequency by under 0.002%, and leaves the preset code, `icp`, `m` and `Ki` unchanged.

## Results at tt

Both runs are the loop bench at tt on the schematic, started from a 2 ns step, on commit fa55875 with the window sizing above. The N = 12 run used KLU in its stand-in decks, because the change to the default solver came after it.

| Figure | Run | N = 12 | N = 16 | Limit |
|---|---|---|---|---|
| Band search: bands counted at mid-code | tail chain | 15, 23, 19, 21, 22 | 15, 7, 11, 13, 14 | |
| Kept band and preset estimate | tail chain | 22, code 1020 (600.6 MHz at mid-code) | 14, code 1098 (785.5 MHz at mid-code) | |
| Trim preset and its frequency | whole PLL, loop open | 1019 (1020 counted at 600.170 MHz) | 1093 (1098 counted at 801.002 MHz) | |
| Kdac, Kprop | whole PLL, loop open | 156.22 kHz per step, 2.301 MHz/µA | 189.92 kHz per step, 2.802 MHz/µA | |
| Counts as the calibration takes them (Kdac, Kprop) | whole PLL, loop open | 13, 41 | 16, 50 | |
| `icp`, `m`, `Ki` | trim arithmetic | 15, 15, 1 | 16, 9, 0 | |
| α, β, ζ | trim arithmetic | 0.201, 0.00667, 1.23 | 0.196, 0.00675, 1.19 | |
| Stand-in ring over the guard window | ring fit | 466.5 to 711.4 MHz | 618.4 to 923.2 MHz | |
| Step (`step_ps`) | step run, transistors | 1997.8 ps | 1998.1 ps | ≥ 1000 ps |
| Model's settling time (`settle_cycles`) | model | 47 cycles | 53 cycles | |
| Settling run's lock (`settle_lock_ps`) | settling run, stand-ins | 24.9 ps | 4.3 ps | |
| Lock (`lock_ps`) | settling run and run from lock | 31.0 ps | 37.8 ps | ≤ 100 ps |
| Static error (`static_ps`) | run from lock, transistors | +14.3 ps | +17.8 ps | |
| Model agreement on the step (`model_error_pct`) | step run, transistors | 3.1% | 4.1% | ≤ 20% |
| Model against the settling run (`standin_error_pct`) | settling run, stand-ins | 3.4% | 10.3% | |
| Preset error (`preset_error_pct`) | settling run, divider held | −0.005% | −0.010% | |
| Reference spur (`spur_dbc`) | run from lock, transistors | −58.4 dBc | −62.6 dBc | ≤ −32 dBc |
| Supply power (`power_mw`) | run from lock, transistors | 4.09 mW at 600 MHz | 4.31 mW at 800 MHz | ≤ 24 mW at 1.2 GHz |
| Count and sign misses | run from lock, transistors | 0, 0 | 0, 0 | 0, 0 |
| Tail ripple (`tail_ring_na`) | run from lock, transistors | 0.96 nA | 1.15 nA | ≤ 100 nA |
| CPU, wall time | whole bench | 4562 s, 3284 s | 4159 s, 1912 s | |

Every row that the sign-off holds for the loop bench at N = 24 is met at N = 12 and at N = 16. In both runs from lock the error still drifts by about 5 ps a cycle at the end, so their lock figures measure that drift and do not show a settled loop. The power row of the specification is stated at a 1.2 GHz output, so the figures at 600 and 800 MHz only show the trend. The wall times are for two benches that shared three cores.

## Waveforms

At N = 12 the settling run (`lock.png`) falls from the 2 ns step through zero at cycle 10 to an overshoot of about −390 ps at cycle 17, and returns to within a few picoseconds of zero from cycle 45, with the model's curve on top of it throughout. The step run on transistors alone (`lock_step.png`) follows the model to within 3.1% of the step over its 25 cycles. In the last cycles of the settling run vprop jumps by +6 mV at each pulse, dips to −2 mV and returns to vcm within about 10 ns, and the tail current spikes by ±3 µA at the pulse and settles within about 3 ns.

In the run from lock (`lock_transistors.png`) the error moves from −2 ps to −17 ps in the first three cycles and then climbs steadily to +17 ps at cycle 10, so the 31.0 ps lock figure is a slow drift of the relay and not a settled loop. up and dn are both present at each edge as short reset pulses. vprop jumps by about +9 mV at each pulse and decays to vcm over about 10 ns, and the tail current stays within 0.3 µA of 163 µA between pulses except for a dip of up to 1.7 µA at the reference edges where the DAC word steps (1017 to 1018 and 1018 to 1019).

At N = 16 the settling run falls through zero at cycle 10 to about −350 ps at cycle 18, as the model does, but then returns more slowly than the model. The model crosses zero near cycle 30 and overshoots to about +60 ps, while the settling run creeps up to zero near cycle 45 without overshoot, which gives the 10.3% difference. Over its judged window it stays within 4.3 ps. vprop and the tail current behave as at N = 12, with spikes of +6 mV and about ±2 µA at each pulse that settle within a few nanoseconds. In the run from lock the error again falls from −2 ps to −20 ps in three cycles and then climbs by about 5 ps a cycle to +18 ps at cycle 11. vprop peaks at about +10 mV at each pulse and decays to vcm over about 10 ns with a shoulder near +3 mV, and the tail current spikes by 2 to 4 µA at each pulse and otherwise stays within 0.3 µA of 170 µA.

## Design failures met

The failures that these runs met, with their causes and fixes, are in the loop notes (trim counts too long for a slow ring, time step too small at N = 12, KLU stalled the stand-in decks at N = 16) and in the stand-in notes (ring run too short at N = 16).

## Limits

- The model's block runs (ring creep, proportional kicks, direct counts) are taken at the band and preset for N = 24 at every N. The lock bench sets the model's Kdac and Kprop to the trim's counts at the run's own band, but the creep and the kick shapes come from the N = 24 band.
- Only tt was run. ss_hot and ff_cold at N = 12 and 16 have not been run.
