OPHID transconductor testbench
.include ../spice/bias.spice
.include ../spice/cp.spice
.include ../spice/gm.spice
.include ../spice/idac.spice
.include ../spice/vco.spice

Vsupply vdd 0 {vdd}

* two-inverter driver for every digital input
.subckt drv in out vdd
XMap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMan mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn out mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends drv

* bias enable at 0.1 us, or held on by Venable for the dc cases
Ven en_pwl 0 PWL(0 0 100n 0 110n {vdd})
Venable en_src en_pwl 0
Xen en_src en vdd drv
* gm filter bypass for the first 2 us after enable, or held off by Vfastoff for the kick
Vfast fast_pwl 0 PWL(0 {vdd} 2.1u {vdd} 2.11u 0)
Vfastoff fast_src fast_pwl 0
Xfast fast_src fast vdd drv
Vlo lo_src 0 0
Xlo lo_src lo vdd drv
Vhi hi_src 0 {vdd}
Xhi hi_src hi vdd drv

* shared bias block, as in the chip
XB en ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias
* receiver of the t2d's share
XLt2d ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* idle pump at code 32: its buffer gives vcm
XP lo hi lo hi lo lo lo lo lo hi ib_cp ib_vcm pprop vcm vdd 0 cp

* vprop from vcm through the pump's filter, 10 kOhm and 0.32 pF
Vdiff vprop_src vcm dc 0
XRp vprop_src vprop 0 sky130_fd_pr__res_high_po w=1 l=28.4
XCp vprop_src vprop sky130_fd_pr__cap_mim_m3_1 w=20 l=8

* kick of about 10 fC into vprop: a 0.23 V step through 45 fF of MIM at 20 ns
Vkick kick_src 0 PWL(0 0 20n 0 20.5n 0.23)
XCk kick_src vprop sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* gm input wire, 50 um
Cwvprop vprop 0 5f

XG vprop vcm ib_gm fast iprop vdd 0 gm
Vgm iprop tail 0

* tail load: the DAC at mid-code and the stopped ring's tail input
XI lo lo lo lo lo lo lo lo lo lo hi ib_dac tail vdd 0 idac
Vring ring_tail tail 0
XV ring_tail ib_ring lo lo lo lo hi lo clk vdd 0 vco
* tail wire, 100 um
Cwtail tail 0 10f

.option method=trap
.control
set num_threads=1

* read the supply with the bias off
op
let vsup = v(vdd)
set vv = "$&vsup"

* sweep vprop - vcm over +-0.3 V with the bias on
alter venable dc = $vv
dc Vdiff -0.3 0.3 0.01
let igm = -i(Vgm)
let g = deriv(igm)
let n = length(igm)
let mid = (n-1)/2
let i0_ua = igm[mid]*1e6
let gm_us = g[mid]*1e6
let dev = abs(g/g[mid] - 1)
let gm_linearity_pct = 100*vecmax(dev)
let vtail_v = v(tail)[mid]
let vcm_v = v(vcm)[mid]
let itail_ua = i(Vring)[mid]*1e6
let i_mid = igm[mid]
set i_final = "$&i_mid"
echo "progress: vcm $&vcm_v V, tail node $&vtail_v V, tail current $&itail_ua uA at vprop = vcm"
let g_lo = g[0]*1e6
let g_hi = g[n-1]*1e6
echo "progress: gm $&g_lo, $&gm_us, $&g_hi uS at vprop - vcm = -0.3, 0, +0.3 V"
set gm_us = "$&gm_us"
set i0_ua = "$&i0_ua"
set gm_linearity_pct = "$&gm_linearity_pct"
set vcm_v = "$&vcm_v"
set vtail_v = "$&vtail_v"

* enable the bias at 0.1 us with the filter bypassed until 2.1 us
alter venable dc = 0
* Keep the step at 0.5 ns: at 5 ns the follower loops rang numerically at ff_cold.
tran 0.2n 3u 0 0.5n
let rel = abs(-i(Vgm)/$i_final - 1)
meas tran dev_on max rel from=2.1u to=2.105u
meas tran dev_after max rel from=2.1u to=3u
let t_in = 3u
meas tran t_in when rel=0.01 cross=last
let gm_settle_pct = 100*dev_after
let gm_settle_us = 1e6*t_in - 0.1
if dev_after gt 0.01
  let gm_settle_us = 1e6*(3u - 0.1u)
end
echo "progress: gm current $&dev_on of its final value off at 2.1 us"

set gm_settle_pct = "$&gm_settle_pct"
set gm_settle_us = "$&gm_settle_us"

* kick vprop from the DC operating point, filter bypass off
alter venable dc = $vv
alter vfastoff dc = -$vv
tran 0.02n 66n 0 0.05n
let itail = i(Vring)
meas tran kick_charge integ i(Vkick) from=19.9n to=20.6n
meas tran i_before avg itail from=15n to=20n
let kick_rise = itail - i_before
meas tran kick_peak max kick_rise from=20n to=40n
let half_peak = kick_peak/2
meas tran kick_half_at when kick_rise=$&half_peak rise=1
let kick_fc = 1e15*abs(kick_charge)
set kick_fc = "$&kick_fc"
let kick_peak_ua = 1e6*kick_peak
set kick_peak_ua = "$&kick_peak_ua"
let kick_half_ns = 1e9*(kick_half_at - 20n)
set kick_half_ns = "$&kick_half_ns"

* Take the ring as the largest distance of the tail current from its own mean over
* the 5 ns centred on each point, 10 to 40 ns after the kick. The kick's decay
* through the 5 ns ripple pole is nearly straight over 5 ns and drops out of it.
linearize itail
let step = 0.02n
let k0 = 30n/step
let k1 = 60n/step
let half = 2.5n/step
let q = integ(itail)
let lo_a = k0 - half
let lo_b = k1 - half
let hi_a = k0 + half
let hi_b = k1 + half
let mean5 = (q[$&hi_a,$&hi_b] - q[$&lo_a,$&lo_b])/5n
let ring = abs(itail[$&k0,$&k1] - mean5)
let tail_ring_na = 1e9*vecmax(ring)
echo "progress: kick of $kick_fc fC, tail up by $kick_peak_ua uA, half of it $kick_half_ns ns after the kick"

echo "gm_us = $gm_us"
echo "i0_ua = $i0_ua"
echo "gm_linearity_pct = $gm_linearity_pct"
echo "vcm_v = $vcm_v"
echo "vtail_v = $vtail_v"
echo "gm_settle_pct = $gm_settle_pct"
echo "gm_settle_us = $gm_settle_us"
echo "kick_fc = $kick_fc"
echo "kick_peak_ua = $kick_peak_ua"
echo "kick_half_ns = $kick_half_ns"
echo "tail_ring_na = $&tail_ring_na"
.endc
.end
