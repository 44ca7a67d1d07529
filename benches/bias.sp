OPHID bias testbench
.include ../spice/bias.spice

* supply ramp
Vsupply vdd 0 dc {vdd} pwl(0 0 2u {vdd})

* enable driver, follows the supply and drops from 20 to 25 us
Ven en_src 0 dc {vdd} pwl(0 0 2u {vdd} 20u {vdd} 20.05u 0 25u 0 25.05u {vdd})
XDa en_mid en_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDb en_mid en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDc en en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDd en en_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

XB en ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias

* receiver diodes with ammeters
Vcp ib_cp d_cp 0
XLcp d_cp d_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vgm ib_gm d_gm 0
XLgm d_gm d_gm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdac ib_dac d_dac 0
XLdac d_dac d_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vt2d ib_t2d d_t2d 0
XLt2d d_t2d d_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vvcm ib_vcm d_vcm 0
XLvcm d_vcm d_vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vring ib_ring d_ring 0
XLring d_ring d_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3

* bias line wires, 200 um each
Cwcp ib_cp 0 20f
Cwgm ib_gm 0 20f
Cwdac ib_dac 0 20f
Cwt2d ib_t2d 0 20f
Cwvcm ib_vcm 0 20f
Cwring ib_ring 0 20f

.option method=trap
.control
set num_threads=1

* run the ramp, the disable and the restart
tran 10n 40u 0 20n
let final = i(Vdac)[length(i(Vdac))-1]
let vtop = v(vdd)[length(v(vdd))-1]
let band = 0.02*final
echo "progress: supply ramp done, ib_dac settles at $&final A"

* time from 90% supply to ib_dac within 2%
let t_supply = -1
let t_ramp = -1
let t_wake = -1
let vtrip = 0.9*vtop
meas tran t_supply when v(vdd)=vtrip rise=1
let low = final - band
meas tran t_ramp when i(Vdac)=low rise=1
meas tran t_wake when i(Vdac)=low rise=1 from=25u
meas tran ib_off avg i(Vdac) from=23u to=25u
let up1 = t_ramp - t_supply
let up2 = t_wake - 25u
let startup = 0
if up1 > startup
  let startup = up1
end
if up2 > startup
  let startup = up2
end
if t_ramp < 0 | t_wake < 0 | t_supply < 0
  let startup = 1e3
end
let startup_us = startup*1e6
let ib_off_na = ib_off*1e9
echo "startup_us = $&startup_us"
echo "ib_off_na = $&ib_off_na"

* output currents at the corner
op
let ib_cp_ua = i(Vcp)*1e6
let ib_gm_ua = i(Vgm)*1e6
let ib_dac_ua = i(Vdac)*1e6
let ib_t2d_ua = i(Vt2d)*1e6
let ib_vcm_ua = i(Vvcm)*1e6
let ib_ring_ua = i(Vring)*1e6
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_t2d_ua = $&ib_t2d_ua"
echo "ib_vcm_ua = $&ib_vcm_ua"
echo "ib_ring_ua = $&ib_ring_ua"

* drift of ib_dac over temperature
option temp=27
op
let ref = i(Vdac)
set ref_value = "$&ref"
let ring_ref = i(Vring)
set ring_ref_value = "$&ring_ref"
option temp=-40
op
let cold = i(Vdac)
set cold_value = "$&cold"
let ring_cold = i(Vring)
set ring_cold_value = "$&ring_cold"
option temp=125
op
let hot = i(Vdac)
let ring_hot = i(Vring)
let cold = $cold_value
let ref = $ref_value
let ring_cold = $ring_cold_value
let ring_ref = $ring_ref_value
let dev_cold = 100*abs(cold/ref - 1)
let dev_hot = 100*abs(hot/ref - 1)
let ib_drift_pct = dev_cold
if dev_hot > dev_cold
  let ib_drift_pct = dev_hot
end
let ib_cold_ua = cold*1e6
let ib_room_ua = ref*1e6
let ib_hot_ua = hot*1e6
echo "progress: ib_dac at -40, 27, 125 C is $&ib_cold_ua, $&ib_room_ua, $&ib_hot_ua uA"
echo "ib_drift_pct = $&ib_drift_pct"

* drift of the ring's fixed share, printed only
let ring_dev_cold = 100*abs(ring_cold/ring_ref - 1)
let ring_dev_hot = 100*abs(ring_hot/ring_ref - 1)
let ib_ring_drift_pct = ring_dev_cold
if ring_dev_hot > ring_dev_cold
  let ib_ring_drift_pct = ring_dev_hot
end
echo "ib_ring_drift_pct = $&ib_ring_drift_pct"
.endc
.end
