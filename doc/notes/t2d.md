# t2d design notes

These notes record what failed while the converter was brought up on the `t2d` testbench at tt, why, and what was changed. All runs are schematic simulations.

## Start level below the comparator's input range

The first start level came from a standard `pfet_01v8` diode carrying 10 µA and sat at 0.59 V instead of the intended 1.05 V. The comparator's pair then had no tail headroom, and its output idled at mid-rail, so `below` never switched cleanly. The diode is now a `pfet_01v8_lvt` (W/L = 2/0.5), which puts the start level near 1.12 V at tt.

## Latch pulse too short to latch anything

The four-input NOR that detects the window match rises in about 0.5 ns, and four minimum inverters after it gave a 0.8 V runt of about 100 ps on the latch enable. No output latch changed state, and every case read 0. The match is now squared up by two inverters, and the first four stages of the delay chain are long-channel inverters, which gives a full-swing latch pulse of about 0.4 ns.

## Comparator delay added two counts

With a single-stage comparator (20 µA tail, long loads), a 0.5 ns error at 600 MHz read 3 counts against 1.3 expected, because the output node needed about 2 ns to recover after the ramp crossed the start level. The comparator now has a 40 µA tail, small devices and a second gain stage, which brings the delay to about 1 ns. The trip level is set 30 mV below the start level by a resistor, so that errors under about 0.3 ns read 0 and most of the remaining delay cancels in the count.

## Clear left the capacitor off its start level

The first clear switch had 2 µm devices on both halves. Near 1.1 V the nfet half is almost off, so in a 0.75 ns clear the capacitor moved only 20 mV of its 40 mV offset. The pfet half is now 6 µm wide (about 1 kΩ).

## Testbench too slow

The first full testbench ran for more than 10 minutes of CPU without finishing. A 10 ps print step capped the time step, and both ring clock sources ran for the whole transient, each edge forcing a breakpoint. The print step is now 200 ps, each clock source runs only in its own section (pulse count and delay), device bypass is on, and the cases were cut to 0.5, 2, 5 and 19 ns of each sign.
