# Lock run notes

The lock run (`benches/loop.py`, bench `loop`) first tunes the transistor tail chain at the corner the way the calibration will. It counts the ring at mid-code in a binary search over the bands, keeps the band whose mid-code frequency lies nearer N·50 MHz, and measures that band at codes 768, 1024 and 1280 and with 20 µA pushed into `vprop`. From these it presets the DAC word, and sets the pump code and the discharge ratio for α = 0.20 and ζ = 1.2. It then compiles the logic with those presets and runs the whole transistor PLL with the logic in `d_cosim`. The reference comes through a kit buffer and makes one phase step where the divider starts, so that fb starts at least 1 ns late.

## Lock run killed at 40 minutes

The first lock run at tt had not finished after 40 minutes and was stopped by its time limit. The PLL had about 1300 kit transistors, of which the converter held 600, and each Newton iteration cost about 7 ms of device evaluation. The converter was rebuilt with 292 transistors, the output divider's ripple chain is held still at ÷1, the feedback divider lost ten transistors, and the deck uses KLU.

## Tuning took 25 minutes

The first tuning deck measured every band at mid-code in one ngspice run, 35 transients of 45 ns, and took about 25 minutes at tt. It now follows the calibration's binary search, one short transient a step, and measures 8 ring periods instead of 20.

## Operating point with the logic outputs low

The ring started at 1430 MHz instead of 1190 MHz and slowed by 30% over 250 ns. The `d_cosim` outputs only take their values 10 ps after time 0, so the operating point saw every logic output low, `bias_en` included, and the DAC's filtered reference then charged from zero. Each output that resets high now passes through an OR with a start signal that rises at 20 ps, so the operating point sees the reset state.

## Device bypass gave a false operating point

With `.option bypass=1` the operating point of the whole deck ended true gmin stepping with the kit buffers' outputs at 0.84 V and `vcm` at 0.37 V. The same deck without bypass gives clean logic levels and `vcm` at 0.9 V. Bypass is off in every deck of the lock run.

## Pump code near the top of its range

With a 5 kΩ loop filter resistor the gain trim asked for pump code 57 of 63 at tt, which would leave no range at the slow corner. The resistor is now 10 kΩ with 0.5 pF, and the code at tt is 24.

## Run time at the corners

In the sign-off run, with eight benches sharing eight cores, the lock run took 26.5 minutes at tt, 22.4 at ss_hot and 31.9 at ff_cold, against 30 minutes a corner. It runs 22 reference cycles, two with the divider held and twenty closed, at 50 steps a ring cycle. Device evaluation of about 1000 kit transistors takes most of the time, and each time point needs about four Newton iterations.

## Behavioural stand-ins gave no speed-up

The fallback run with the behavioural ring and dividers of `benches/behavioural/` (`python3 benches/loop.py --behavioural`, fitted to the transistor ring's tuning runs) had not finished its 22 cycles at tt after 20 minutes and was stopped. The converter, pump, DAC and bias stay transistors in that run, and their device evaluation dominates, so the stand-ins save little. The transistor lock run fits in its time at tt, so the fallback is kept for a corner that does not, and has no recorded result yet.
