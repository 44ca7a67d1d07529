OPHID pump beside a working t2d
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/gm.spice
.include ../spice/idac.spice
.include ../spice/vco.spice
.include ../spice/t2d.spice

* kit buffers, copied from the sky130_fd_sc_hd netlist
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

Vsupply vdd 0 {vdd}

* reference and feedback at 50 MHz
* fb is on time for the first two edges, as in lock, then 300 ps late so that the
* converter runs every cycle.
Vref refsrc 0 PULSE(0 {vdd} 2n 100p 100p 9.9n 20n)
Vfb fbsrc 0 PWL(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0 22n 0 22.1n {vdd} 32n {vdd} 32.1n 0
+ 42.3n 0 42.4n {vdd} 52.3n {vdd} 52.4n 0 62.3n 0 62.4n {vdd} 72.3n {vdd} 72.4n 0
+ 82.3n 0 82.4n {vdd} 92.3n {vdd} 92.4n 0 102.3n 0 102.4n {vdd} 112.3n {vdd} 112.4n 0)
Xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
Xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4
* ring clock at 1.2 GHz (N = 24)
Vclk clksrc 0 PULSE(0 {vdd} 0.2n 80p 80p 0.3367n 0.8333n)
Xbclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* static controls
Vlo losrc 0 0
Xblo losrc 0 0 vdd vdd lo sky130_fd_sc_hd__buf_1
Vhi hisrc 0 {vdd}
Xbhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_1
* converter cleared for the first reference cycle
Vclr clrsrc 0 PWL(0 {vdd} 12n {vdd} 12.1n 0)
Xbclr clrsrc 0 0 vdd vdd t2d_clr sky130_fd_sc_hd__buf_1

* shared bias block, as in the chip
XB hi ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias

* proportional path at pump code 40
XPFD ref fb lo lo lo up upb dn dnb vdd 0 pfd
XCP up upb dn dnb lo lo lo hi lo hi ib_cp ib_vcm vprop vcm vdd 0 cp
XG vprop vcm ib_gm lo tail vdd 0 gm

* converter at N = 24 and m = 11
XT up dn clk ref lo hi hi hi hi lo hi lo lo t2d_clr ib_t2d
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd 0 t2d

* tail: the DAC at mid-code and the stopped ring's tail input
XI lo lo lo lo lo lo lo lo lo lo hi ib_dac tail vdd 0 idac
XV tail ib_ring lo lo lo lo hi lo ringclk vdd 0 vco

* wire loads as in the whole PLL
Cwclk clk 0 15f
Cwfb fb 0 8f
Cwref ref 0 8f
Cwup up 0 6f
Cwdn dn 0 6f
Cwupb upb 0 4f
Cwdnb dnb 0 4f
Cwtail tail 0 10f
Cwvprop vprop 0 5f
Cwvcm vcm 0 5f
* converter outputs, 5 fF each to the logic
Clcnt0 cnt0 0 5f
Clcnt1 cnt1 0 5f
Clcnt2 cnt2 0 5f
Clcnt3 cnt3 0 5f
Clcnt4 cnt4 0 5f
Clcnt5 cnt5 0 5f
Clcnt6 cnt6 0 5f
Clcnt7 cnt7 0 5f
Clcnt8 cnt8 0 5f
Clcnt9 cnt9 0 5f
Clsign sign 0 5f
Clovr ovr 0 5f

.option method=trap
.save v(vprop) v(vcm) v(up) v(dn) v(ref) v(vdd) v(xcp.nup) v(xcp.ndn) v(ib_cp) v(ib_vcm) v(xt.vc) v(tail)
+ v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(sign) v(ovr)
.control
set num_threads=1
tran 10p 122n 0 10p
let vh = 0.5*mean(v(vdd))
let dv = v(vprop) - v(vcm)

* measure the step that a locked PFD leaves on vprop, 1 ns after its pulse at 22 ns
meas tran lock_base avg dv from=20n to=22n
meas tran lock_after find dv at=23.5n
let lock_step_mv = 1000*(lock_after - lock_base)
echo "progress: step after a pulse in lock $&lock_step_mv mV"

* measure the ripple pole on the first measured cycle
* It is the time vprop - vcm takes to fall from 60% to 60%/e of its peak.
meas tran pk1 max dv from=42n to=50n
let l1 = 0.6*pk1
let l2 = 0.6*pk1/exp(1)
let ta = -1
let tb = -1
meas tran ta when dv=$&l1 fall=1 from=42.5n
meas tran tb when dv=$&l2 fall=1 from=42.5n
let tau = tb - ta
let bad = (ta lt 0) or (tb lt 0)
let tau_ns = 1e9*tau
echo "progress: ripple pole $&tau_ns ns"

* compare the rest of each cycle with one decaying pulse
* Five ripple poles would not fit in a 20 ns cycle, so the deck fits the decay instead.
* From one pole after the pulse ends to the next pulse, vprop - vcm is compared with
* its value there decaying toward zero with the measured pole. A standing offset,
* a jump at the falling edge of ref or a ripple all show up in the difference.
let rest = 0
let peak = 0
foreach tk 42n 62n 82n 102n
  let t0 = $tk
  let t9 = t0 + 18n
  let te_up = -1
  let te_dn = -1
  meas tran te_up when v(up)=$&vh fall=1 from=$&t0
  meas tran te_dn when v(dn)=$&vh fall=1 from=$&t0
  let bad = bad + (te_up lt 0) + (te_dn lt 0) + (te_up gt t9) + (te_dn gt t9)
  let te = (te_up + te_dn + abs(te_up - te_dn))/2
  let ts = te + tau
  let tn = t0 + 20n
  meas tran v_ts find dv at=$&ts
  meas tran pk_k max dv from=$&t0 to=$&ts
  let inside = (time ge ts) * (time le tn)
  let model = v_ts*exp(-(time - ts)/tau)
  let r = vecmax(inside*abs(dv - model))
  let rest = (rest + r + abs(rest - r))/2
  let peak = (peak + pk_k + abs(peak - pk_k))/2
  meas tran end_k find dv at=$&tn
  let r_mv = 1000*r
  let p_mv = 1000*pk_k
  let e_mv = 1000*end_k
  echo "progress: cycle at $tk: pulse ends $&te, peak $&p_mv mV, largest difference $&r_mv mV, $&e_mv mV left at the next edge"
end

* read the converter's result 1 ns before the last reference edge
let count = 0
let weight = 1
foreach bit cnt0 cnt1 cnt2 cnt3
  meas tran b_k find v($bit) at=101n
  let count = count + weight*(b_k gt vh)
  let weight = 2*weight
end
meas tran s_k find v(sign) at=101n
meas tran o_k find v(ovr) at=101n
let sign_bit = s_k gt vh
let ovr_bit = o_k gt vh
echo "progress: converter count $&count, sign $&sign_bit, ovr $&ovr_bit"

let vprop_rest_mv = 1000*rest
let vprop_pulse_mv = 1000*peak
let ripple_pole_ns = tau_ns
if bad gt 0
  let vprop_rest_mv = 1e6
  let ripple_pole_ns = 1e6
end
echo "vprop_rest_mv = $&vprop_rest_mv"
echo "vprop_pulse_mv = $&vprop_pulse_mv"
echo "ripple_pole_ns = $&ripple_pole_ns"
echo "lock_step_mv = $&lock_step_mv"
.endc
.end
