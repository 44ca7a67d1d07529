# Lock run notes

The lock run (`benches/loop.py`, bench `loop`) first picks the band on the transistor tail chain, as the band search does, and then trims in the whole-PLL deck with the loop held open. That deck is the lock run's own netlist, with the DAC word and the PFD's `hold_up` and `hold_dn` driven through kit buffers. It counts the ring at the preset and at the preset ± 128 codes for Kdac, and with the pump's up and then its dn held on at pump code 4 for Kprop. Where the preset moves by more than 64 codes it counts again at the new one. From these it sets the pump code, the discharge ratio and Ki for α = 0.20 and ζ = 1.2. It then compiles the logic with those presets and runs the whole transistor PLL with the logic in `d_cosim`. The reference comes through a kit buffer and makes one phase step where the divider starts, so that fb starts at least 1 ns late. The ring is counted again in the lock run while the divider is held, and that count gives the printed preset error.

## Tail chain preset 3.4% off the whole PLL

At tt the tail chain put band 6 at 1200 MHz with code 1020, but in the whole PLL the same code ran 1159 MHz, and the trim moved the preset to 1190. Two effects add up. The real T2D on the bias block's `ib_t2d` output raises the DAC's current at code 1024 from 145.5 µA (with a diode in its place) to 160.9 µA, so the bias outputs are not independent of their loads. The ring on its real clock loads (converter, dividers, output buffer) also runs about 3% slower at equal tail current than on 30 fF. The trim therefore counts the ring only in the whole-PLL deck, and the model's ring fit must carry the same loads.

## Trim counts started too early

The first whole-PLL trim counted each code 4 ns after the DAC step. The tail current settles about 10 ns after a step of 128 codes, and the ring frequency creeps on for tens of nanoseconds more, so Kdac read 147 kHz per step against 227 to 239 kHz per step from settled counts. vprop settles about 40 ns after a hold starts, with a ripple near 75 MHz in the tail current. Each count now starts 12 ns after a DAC step and 40 to 50 ns after a hold starts, and spans 12 to 20 ns.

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
