OPHID pump charge against PFD skew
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

* one PFD event every 50 ns, ref at 5 ns + 50 ns * k, fb skewed from it (positive: fb late)
* The first event is on time and only settles the PFD. Then come -1000, -150, -50, -20,
* 0, +20, +50, +150 and +1000 ps. vprop decays for 40 ns, about nine ripple poles, before the next.
Vref refsrc 0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 55n 0
+ 55.1n {vdd} 65n {vdd} 65.1n 0 105n 0 105.1n {vdd} 115n {vdd}
+ 115.1n 0 155n 0 155.1n {vdd} 165n {vdd} 165.1n 0 205n 0
+ 205.1n {vdd} 215n {vdd} 215.1n 0 255n 0 255.1n {vdd} 265n {vdd}
+ 265.1n 0 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0 355n 0
+ 355.1n {vdd} 365n {vdd} 365.1n 0 405n 0 405.1n {vdd} 415n {vdd}
+ 415.1n 0 455n 0 455.1n {vdd} 465n {vdd} 465.1n 0)
Vfb fbsrc 0 PWL(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 54n 0
+ 54.1n {vdd} 64n {vdd} 64.1n 0 104.85n 0 104.95n {vdd} 114.85n {vdd}
+ 114.95n 0 154.95n 0 155.05n {vdd} 164.95n {vdd} 165.05n 0 204.98n 0
+ 205.08n {vdd} 214.98n {vdd} 215.08n 0 255n 0 255.1n {vdd} 265n {vdd}
+ 265.1n 0 305.02n 0 305.12n {vdd} 315.02n {vdd} 315.12n 0 355.05n 0
+ 355.15n {vdd} 365.05n {vdd} 365.15n 0 405.15n 0 405.25n {vdd} 415.15n {vdd}
+ 415.25n 0 456n 0 456.1n {vdd} 466n {vdd} 466.1n 0)
Xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
Xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4

* static controls
Vlo losrc 0 0
Xblo losrc 0 0 vdd vdd lo sky130_fd_sc_hd__buf_1
Vhi hisrc 0 {vdd}
Xbhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_1

* shared bias block, as in the chip
XB hi ib_cp ib_gm ib_dac ib_t2d ib_vcm vdd 0 bias

* proportional path at pump code 38 (icp1, icp2 and icp5)
XPFD ref fb lo lo lo up upb dn dnb vdd 0 pfd
XCP up upb dn dnb lo hi hi lo lo hi ib_cp ib_vcm vprop vcm vdd 0 cp
XG vprop vcm ib_gm lo tail vdd 0 gm

* converter as the load on up and dn, held in its clear with its clock stopped
XT up dn lo ref lo hi hi hi hi lo hi lo lo hi ib_t2d
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd 0 t2d

* tail: the DAC at mid-code and the stopped ring's tail input
XI lo lo lo lo lo lo lo lo lo lo hi ib_dac tail vdd 0 idac
XV tail lo lo lo lo hi lo ringclk vdd 0 vco

* wire loads as in the whole PLL
Cwfb fb 0 8f
Cwref ref 0 8f
Cwup up 0 6f
Cwdn dn 0 6f
Cwupb upb 0 4f
Cwdnb dnb 0 4f
Cwtail tail 0 10f
Cwvprop vprop 0 5f
Cwvcm vcm 0 5f

* replica of the pump's filter resistor, to turn the area of vprop - vcm into charge
* Keep it the size of XRf in the pump.
Vrr rr 0 0.1
XRr rr 0 0 sky130_fd_pr__res_high_po w=1 l=28.4

.option method=trap
.save v(vprop) v(vcm) v(up) v(dn) v(upb) v(dnb) v(ref) v(fb) v(vdd) i(vrr)
+ v(xcp.nup) v(xcp.ndn)
.control
set num_threads=1
tran 10p 503n 0 10p
let dv = v(vprop) - v(vcm)
let r_ohm = -0.1/mean(i(vrr))
let bad = 0

* net charge of each event
* The window runs from 2 ns before ref to 48 ns after it, and the level of its last
* 5 ns is taken as the rest level, because vprop rests a little off vcm.
let skew = vector(9)
let q = vector(9)
let k = 0
foreach s -1000 -150 -50 -20 0 20 50 150 1000
  let t0 = 5n + 50n*(k + 1)
  let ta = t0 - 2n
  let tb = t0 + 48n
  let tr = t0 + 43n
  let area = -1e30
  let rest = -1e30
  meas tran area integ dv from=$&ta to=$&tb
  meas tran rest avg dv from=$&tr to=$&tb
  let bad = bad + (area lt -1e29) + (rest lt -1e29)
  let qk = (area - rest*50n)/r_ohm
  let qk_fc = 1e15*qk
  let skew[k] = $s*1e-12
  let q[k] = qk
  echo "progress: skew $s ps, charge $&qk_fc fC"
  let k = k + 1
end

* slopes: near zero, far on each side
let slope_near = (q[6] - q[2])/(skew[6] - skew[2])
let slope_20 = (q[5] - q[3])/(skew[5] - skew[3])
let slope_far_up = (q[8] - q[7])/(skew[8] - skew[7])
let slope_far_dn = (q[1] - q[0])/(skew[1] - skew[0])
let slope_far = (slope_far_up + slope_far_dn)/2
let kick_gain = slope_near/slope_far
let kick_gain_20 = slope_20/slope_far

* zero crossing nearest zero skew, interpolated between neighbours
let offset = 1
let found = 0
foreach j 0 1 2 3 4 5 6 7
  let qa = q[$j]
  let qb = q[$j + 1]
  let sa = skew[$j]
  let sb = skew[$j + 1]
  if (qa le 0) and (qb gt 0)
    let cross = sa + (sb - sa)*(-qa)/(qb - qa)
    if abs(cross) lt abs(offset)
      let offset = cross
    end
    let found = found + 1
  end
end
if found eq 0
  let bad = bad + 1
end
if found gt 1
  echo "progress: the charge crosses zero $&found times"
end

* report
let kick_offset_ps = 1e12*offset
let slope_near_fc_ns = 1e6*slope_near
let slope_20_fc_ns = 1e6*slope_20
let slope_far_up_fc_ns = 1e6*slope_far_up
let slope_far_dn_fc_ns = 1e6*slope_far_dn
let r_kohm = 1e-3*r_ohm
if (bad gt 0) or (slope_far le 0)
  let kick_gain = 1e6
  let kick_gain_20 = 1e6
  let kick_offset_ps = 1e6
end
echo "r_kohm = $&r_kohm"
echo "slope_near_fc_ns = $&slope_near_fc_ns"
echo "slope_20_fc_ns = $&slope_20_fc_ns"
echo "slope_far_up_fc_ns = $&slope_far_up_fc_ns"
echo "slope_far_dn_fc_ns = $&slope_far_dn_fc_ns"
echo "kick_gain = $&kick_gain"
echo "kick_gain_20 = $&kick_gain_20"
echo "kick_offset_ps = $&kick_offset_ps"
.endc
.end
