# t2d design notes

The converter charges a 200 fF capacitor with I1 = 20 µA while exactly one of `up` and `dn` is high, then discharges it with I1·m/64 while a ten-bit ripple counter counts ring cycles, until a comparator sees the capacitor back at its start level. The block has 292 transistors. The ports are listed in the OPHID blocks document.

## Circuit

| Part | Circuit |
|---|---|
| Charge | `up` xnor `dn` from two transmission gates, I1 from 16 long units (W/L = 2/8) switched between `vc` and `vdd` |
| Discharge | `ratio0..ratio4` select 1 to 16 of the same units into a pfet diode, and a quarter of that current is switched onto `vc` |
| Comparator | Two stages, trip level 20 mV under the start level, about 1 ns of delay |
| Sign | NAND arbiter on the rising edges, and a flag that an up decision sets and the clear resets |
| Counter | Ten falling-edge TSPC toggle cells (10 transistors each), clocked through a latch-based gate on `clk` |
| Window | Three rising-edge TSPC toggle cells and an and-or-invert match on `n2..n4` |
| Timing | Two RC delays on `ref` (about 2 and 0.5 ns) and one on `match` (about 0.9 ns), each followed by an inverter |

A conversion runs as follows:

1. The window counter is held in reset from about 2 ns after the rising edge of `ref` to its falling edge, then counts ring cycles. At the count on `n4..n2`, `match` rises and closes the window.
2. At the close, `sign` and `ovr` are held in two transmission-gate latches, and the capacitor is cleared for about 0.9 ns. After an overrange the clear holds until the comparator sees `vc` above the trip level, unless a charge phase starts or `ref` rises first.
3. The counter keeps its count after the close, so `cnt` needs no output latch. It is cleared between the two delayed copies of `ref`, from about 2 ns to 2.5 ns after the next rising edge.
4. The discharge and the count are held off from the close until that clear ends, then run while the comparator reads below and no charge phase is on.

The discharge of a conversion never starts before the rising edge of `ref`, because a PFD pulse always ends at or after it. Holding it off until the counter is clear therefore loses no count, and it only delays the end of a conversion whose error is under about 2.5 ns.

### Result timing

| Output | Valid from | Valid until |
|---|---|---|
| `cnt0..cnt9` | the comparator trip, at the latest the close | the counter clear, 2.0 ns after the next rising edge of `ref` at ff_cold |
| `sign`, `ovr` | the close, 15.3 ns after the rising edge of `ref` at ff_cold (N = 12 and 24) | the fall of `match`, 2.0 ns after the next rising edge at ff_cold |

The logic therefore samples every output at the next rising edge of `ref` with at least 1 ns of margin on each side. The testbench reads each case 1 ns before and 1 ns after that edge and fails a case whose outputs differ.

### Calibration and clear

With `cal` high the counter counts every ring cycle. The value of `cal` is sampled at the end of each clear, and the counter clear after the next rising edge of `ref` is skipped while that sample is high. To take a calibration count, you raise `cal` together with `clr`, release `clr` at a rising edge of `ref`, and drop `cal` at a later rising edge. The count then stops at once and is held until 2 ns after the first rising edge of `ref` that follows a close with `cal` low, so you read it at that edge. With `clr` high the capacitor is cleared, the counter is held at 0 and the sign flag is reset. `sign` and `ovr` read 0 from the first fall of `match` after `clr` rises.

## Start level below the comparator's input range

The first start level came from a standard `pfet_01v8` diode carrying 10 µA and sat at 0.59 V instead of the intended 1.05 V. The comparator's pair then had no tail headroom, and its output idled at mid-rail, so `below` never switched cleanly. The diode is now a `pfet_01v8_lvt` (W/L = 2/0.5), which puts the start level near 1.12 V at tt.

## Latch pulse too short to latch anything

The four-input NOR that detects the window match rises in about 0.5 ns, and four minimum inverters after it gave a 0.8 V runt of about 100 ps on the latch enable. No output latch changed state, and every case read 0. The match was squared up by two inverters and a slower delay chain, which gave a full-swing latch pulse of about 0.4 ns. The present circuit has no latch pulse, because its latches are open whenever `match` is low.

## Comparator delay added two counts

With a single-stage comparator (20 µA tail, long loads), a 0.5 ns error at 600 MHz read 3 counts against 1.3 expected, because the output node needed about 2 ns to recover after the ramp crossed the start level. The comparator now has a 40 µA tail, small devices and a second gain stage, which brings the delay to about 1 ns. The trip level is set by a resistor 20 mV below the start level, which cancels part of the remaining delay in the count.

## Clear left the capacitor off its start level

The first clear switch had 2 µm devices on both halves. Near 1.1 V the nfet half is almost off, so in a 0.75 ns clear the capacitor moved only 20 mV of its 40 mV offset. The pfet half is now 6 µm wide (about 1 kΩ).

## Testbench too slow

The first full testbench ran for more than 10 minutes of CPU without finishing. A 10 ps print step capped the time step, and both ring clock sources ran for the whole transient, each edge forcing a breakpoint. The print step is now 200 ps, each clock source runs only in its own section (pulse count and delay), device bypass is on, and the cases were cut to 0.5, 2, 5 and 19 ns of each sign.

## Next conversion flipped the sign

With a 5 ns up error at 600 MHz, `sign` read 0. The following case's dn pulse starts 5 ns before its ref edge, right at this close, and the arbiter took it as a new decision before the latch pulse. The sign is now held by a flag that only an up decision sets and only the clear resets, so a dn pulse that starts before the close cannot change it. A pulse that spans the clear is decided again after it.

## Expected-ovr list read short

`ovr_ok` read 0 although every case matched. In the `compose ... values` list, `0 -1` was parsed as a subtraction, which shortened the vector by two entries and shifted the expectations. The testbench now marks a case that accepts either value with 9.

## Conversion after an overrange read low

At ss_hot, a 0.5 ns dn error at 1.2 GHz read 0 right after a 5 ns case that ended in overrange. The clear shared the charge of the deeply discharged capacitor with the 1 pF start-level decoupling, which dipped vref by up to 0.2 V. As vref recovered, the capacitor sat below the trip level, and the next charge phase began while it was still settling. A replica of the start-level diode is now switched onto the capacitor during the clear and supplies that charge, so the vref switch only trims the last few millivolts.

## A few microvolts below ground read as a failed measure

At tt, `monotonic` read 0 although every group was in order. The testbench took any negative value from a `meas` as a failure, and one count bit settled at −1.3 µV. A failed measure is now recognised only by its preset of −1 (anything under −0.5 V).

## Dead zone wider than intended

After the replica was added, a 0.5 ns error read 0 at 600 MHz at tt and ss_hot (1.3 counts expected). A probe of the levels at tt showed the capacitor ending each clear 16 mV above the start level, from the pfet clear switches' charge injection. With the 20 mV trip offset, vc ended only about 13 mV under the trip level, and the comparator at that overdrive answered after the discharge had already brought vc back. The discharge now starts about 2.5 ns after the rising edge of `ref`, when the comparator has settled, so the count carries the comparator's full delay. A 0.5 ns error now reads 1 or 2 at tt, ss_hot and ff_cold. The offset and the injection are unchanged, so errors under about 0.4 ns of charge still never trip the comparator at tt.

## Transistor count too high for the loop run

The first cut had 605 transistors, half of the PLL, and the closed-loop lock run is dominated by device evaluation. The count now comes from the counter itself, which holds its value until after the next edge of `ref`, so the twelve static output latches became two transmission-gate latches for `sign` and `ovr`. The counter and window cells are TSPC toggles without output inverters. The window uses an and-or-invert match instead of three xor gates and a nor, and the set-once arbiter flags became a single up flag, because only a `dn` pulse can start before the close. The discharge units are selected once by `ratio0..ratio4` and switched as a group. The block now has 292 transistors, and its testbench takes less than half the CPU time it took before.

## Clear too short after an overrange

At ff_cold, a 0.5 ns dn error at 600 MHz read 3 after a 5 ns case that ended in overrange (1.3 counts expected). The capacitor had been discharged by about 0.5 V, and the 0.9 ns clear pulse left it 75 mV under the start level, because the pfet clear switch has little overdrive near 1.1 V at the cold corner. The clear now holds after its pulse while the comparator reads below, which leaves `vc` within a few millivolts of the start level.

## Extended clear took the next charge

The first extended clear held while the comparator read below and no charge phase was on, up to the fall of `match`. A 0.5 ns dn pulse then ended at the rising edge of `ref` with the capacitor still below the trip level, and the clear threw that charge away. The hold now also ends at the rising edge of `ref`, after which only a new conversion's charge can be on the capacitor.

## Arbiter favoured dn by 12 to 18 ps

In the lock check's cycles on transistors alone at ss_hot (loop bench, schematic, run on commit ecad0d6) the arbiter gave dn for four cycles in which up led dn by 13 to 17 ps at half supply, and it first gave up at a lead of about 19 ps. The lock row `lock_sign` counted them as wrong signs. The upseen gate loads `arba` and nothing loads `arbb`, so `arba` falls later and dn wins a close race. A screen of the latch alone at ss_hot with 100 ps input edges (scratch run, schematic) put the decision at +12.5 ps of lead for up, and at −2.5 ps with a dummy NAND input on `arbb`, which the converter now carries. The t2d and cp_t2d benches still meet their rows at every corner with it (`signoff sim` on the commit that adds it, schematic).

## Planted fault: arbiter inputs swapped

The sign-off's `t2d_arbiter_swapped` fault (`tests/faults/t2d_arbiter_swapped.patch`) swaps `up` and `dn` at the two NAND gates of the arbiter, a slip that a schematic edit can make because the two gates are drawn as twins. Every conversion then takes the opposite sign. In the converter testbench at tt with the patch applied to a copy (`signoff sim`, schematic), `sign_ok` reads 0, so the `t2d_sign` row catches it, while the count, done-time and ovr rows still pass. The sign-off reruns the converter testbench at every corner for it.

## Arbiter undecided near zero skew at ss_hot

In the `spe` testbench at ss_hot, near the sign's flip, `up` and `dn` cross half supply about 385 ps after the `ref` edge and overlap for about 100 ps, and the arbiter has not resolved when they fall. `arba` dips to about 0.35 V and `arbb` to 1.0 V, and the sign is then set by whether the up flag (`upseen`) catches that partial dip. The flip still lies 7 to 18 ps from zero in every sample (see the static phase error notes), so the loop sees no wrong sign, but the decision near zero rests on the flag rather than on the arbiter.
