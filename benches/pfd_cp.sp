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

* PFD events
* The first event, on time at 6 ns, only settles the PFD and the pump after the operating
* point. ref then rises at the times in t0s below, with fb skewed from it (positive: fb
* late). Small skews come first, 5 ns apart, with alternating signs. Events of 50 ps and
* more get 7 and 10 ns, so that what a large event leaves on vprop falls on the far points.
Vref refsrc 0 PWL(0 0 6.0037n 0 6.1037n {vdd} 9.0037n {vdd} 9.1037n 0 11.0037n 0
+ 11.1037n {vdd} 14.0037n {vdd} 14.1037n 0 16.0037n 0 16.1037n {vdd} 19.0037n {vdd}
+ 19.1037n 0 21.0037n 0 21.1037n {vdd} 24.0037n {vdd} 24.1037n 0 26.0037n 0
+ 26.1037n {vdd} 29.0037n {vdd} 29.1037n 0 31.0037n 0 31.1037n {vdd} 34.0037n {vdd}
+ 34.1037n 0 36.0037n 0 36.1037n {vdd} 39.0037n {vdd} 39.1037n 0 41.0037n 0
+ 41.1037n {vdd} 44.0037n {vdd} 44.1037n 0 46.0037n 0 46.1037n {vdd} 49.0037n {vdd}
+ 49.1037n 0 53.0037n 0 53.1037n {vdd} 56.0037n {vdd} 56.1037n 0 60.0037n 0
+ 60.1037n {vdd} 63.0037n {vdd} 63.1037n 0 70.0037n 0 70.1037n {vdd} 73.0037n {vdd}
+ 73.1037n 0 80.0037n 0 80.1037n {vdd} 83.0037n {vdd} 83.1037n 0 90.0037n 0
+ 90.1037n {vdd} 93.0037n {vdd} 93.1037n 0 100.0037n 0 100.1037n {vdd} 103.0037n {vdd}
+ 103.1037n 0 110.0037n 0 110.1037n {vdd} 113.0037n {vdd} 113.1037n 0)
Vfb fbsrc 0 PWL(0 0 6.0037n 0 6.1037n {vdd} 9.0037n {vdd} 9.1037n 0 11.0037n 0
+ 11.1037n {vdd} 14.0037n {vdd} 14.1037n 0 16.0087n 0 16.1087n {vdd} 19.0087n {vdd}
+ 19.1087n 0 20.9987n 0 21.0987n {vdd} 23.9987n {vdd} 24.0987n 0 26.0137n 0
+ 26.1137n {vdd} 29.0137n {vdd} 29.1137n 0 30.9937n 0 31.0937n {vdd} 33.9937n {vdd}
+ 34.0937n 0 36.0237n 0 36.1237n {vdd} 39.0237n {vdd} 39.1237n 0 40.9837n 0
+ 41.0837n {vdd} 43.9837n {vdd} 44.0837n 0 46.0537n 0 46.1537n {vdd} 49.0537n {vdd}
+ 49.1537n 0 52.9537n 0 53.0537n {vdd} 55.9537n {vdd} 56.0537n 0 60.1537n 0
+ 60.2537n {vdd} 63.1537n {vdd} 63.2537n 0 69.8537n 0 69.9537n {vdd} 72.8537n {vdd}
+ 72.9537n 0 80.2037n 0 80.3037n {vdd} 83.2037n {vdd} 83.3037n 0 89.8037n 0
+ 89.9037n {vdd} 92.8037n {vdd} 92.9037n 0 100.3037n 0 100.4037n {vdd} 103.3037n {vdd}
+ 103.4037n 0 109.7037n 0 109.8037n {vdd} 112.7037n {vdd} 112.8037n 0)
Xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
Xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4

* pump code and holds, changed between the operating points and the transient
* loop code 38 (icp1, icp2 and icp5) in the transient, the trim's hold code 4 (icp2) held
Vc0 c0 0 0
Vc1 c1 0 {vdd}
Vc2 c2 0 {vdd}
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 {vdd}
Xbc0 c0 0 0 vdd vdd icp0 sky130_fd_sc_hd__buf_1
Xbc1 c1 0 0 vdd vdd icp1 sky130_fd_sc_hd__buf_1
Xbc2 c2 0 0 vdd vdd icp2 sky130_fd_sc_hd__buf_1
Xbc3 c3 0 0 vdd vdd icp3 sky130_fd_sc_hd__buf_1
Xbc4 c4 0 0 vdd vdd icp4 sky130_fd_sc_hd__buf_1
Xbc5 c5 0 0 vdd vdd icp5 sky130_fd_sc_hd__buf_1
Vhup hup 0 0
Vhdn hdn 0 0
Xbhup hup 0 0 vdd vdd hold_up sky130_fd_sc_hd__buf_1
Xbhdn hdn 0 0 vdd vdd hold_dn sky130_fd_sc_hd__buf_1

* static controls
Vlo losrc 0 0
Xblo losrc 0 0 vdd vdd lo sky130_fd_sc_hd__buf_1
Vhi hisrc 0 {vdd}
Xbhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_1

* shared bias block, as in the chip
XB hi ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias

* proportional path
XPFD ref fb lo hold_up hold_dn up upb dn dnb vdd 0 pfd
XCP up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 ib_cp ib_vcm vprop vcm vdd 0 cp
XG vprop vcm ib_gm lo tail vdd 0 gm

* converter as the load on up and dn, held in its clear with its clock stopped
XT up dn lo ref lo hi hi hi hi lo hi lo lo hi ib_t2d
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd 0 t2d

* tail: the DAC at mid-code and the stopped ring's tail input
XI lo lo lo lo lo lo lo lo lo lo hi ib_dac tail vdd 0 idac
XV tail ib_ring lo lo lo lo hi lo ringclk vdd 0 vco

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

* replica of the pump's filter resistor, to turn the held vprop - vcm into current
* Keep it the size of XRf in the pump.
Vrr rr 0 0.1
XRr rr 0 0 sky130_fd_pr__res_high_po w=1 l=28.4

.option method=trap
.save v(vprop) v(vcm) v(up) v(dn) v(vdd) i(vrr)
+ @m.xcp.xsp1.msky130_fd_pr__pfet_01v8[id] @m.xcp.xsn1.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
let code_loop = 38
let code_hold = 4
echo "code_loop = $&code_loop"
echo "code_hold = $&code_hold"

* held current at the hold code, up and then dn, from vprop - vcm over the replica R
* Each op starts a new plot, so results are carried in control variables.
op
let vdd_v = v(vdd)
let r_ohm = -0.1/i(vrr)
set vdd_v = "$&vdd_v"
set r_ohm = "$&r_ohm"
alter vc1 dc = 0
alter vc5 dc = 0
alter vhup dc = $vdd_v
op
let iup_hold = (v(vprop) - v(vcm))/$r_ohm
set iup_hold = "$&iup_hold"
alter vhup dc = 0
alter vhdn dc = $vdd_v
op
let idn_hold = (v(vcm) - v(vprop))/$r_ohm
set idn_hold = "$&idn_hold"
alter vhdn dc = 0
alter vc1 dc = $vdd_v
alter vc5 dc = $vdd_v

* pulsed events at the loop code
tran 10p 113.5n 0 20p
let iup_hold = $iup_hold
let idn_hold = $idn_hold
let r_ohm = $r_ohm
let bad = (iup_hold le 0) + (idn_hold le 0)
let icp = (iup_hold + idn_hold)/2*code_loop/code_hold
let iup_hold_ua = 1e6*iup_hold
let idn_hold_ua = 1e6*idn_hold
let icp_ua = 1e6*icp
let r_kohm = 1e-3*r_ohm
echo "progress: held at code 4, up $&iup_hold_ua uA, dn $&idn_hold_ua uA, R $&r_kohm kOhm"

* switch currents into vprop
let iup = @m.xcp.xsp1.msky130_fd_pr__pfet_01v8[id]
let idn = @m.xcp.xsn1.msky130_fd_pr__nfet_01v8[id]

* charge of each side per event, from 1 ns before ref to 3 ns after it
compose t0s values 11.0037n 16.0037n 21.0037n 26.0037n 31.0037n 36.0037n 41.0037n 46.0037n 53.0037n 60.0037n 70.0037n 80.0037n 90.0037n 100.0037n 110.0037n
let n = length(t0s)
let skew = vector(n)
let qup = vector(n)
let qdn = vector(n)
let k = 0
foreach s 0 5 -5 10 -10 20 -20 50 -50 150 -150 200 -200 300 -300
  let t0 = t0s[k]
  let ta = t0 - 1n
  let tb = t0 + 3n
  let qa = -1
  let qb = -1
  meas tran qa integ iup from=$&ta to=$&tb
  meas tran qb integ idn from=$&ta to=$&tb
  let bad = bad + (qa lt 0) + (qb lt 0)
  let skew[k] = $s*1e-12
  let qup[k] = qa
  let qdn[k] = qb
  let qa_fc = 1e15*qa
  let qb_fc = 1e15*qb
  echo "progress: skew $s ps, up $&qa_fc fC, dn $&qb_fc fC"
  let k = k + 1
end
let q = qup - qdn

* slopes over the held current scaled to the loop code
* symmetric pairs 20 and 50 ps, and adjacent points from -20 to +20 ps
let slope_20 = (q[5] - q[6])/(skew[5] - skew[6])/icp
let slope_50 = (q[7] - q[8])/(skew[7] - skew[8])/icp
compose near values 6 4 2 0 1 3 5
let step_min = 1e6
let step_max = -1e6
let j = 0
while j lt 6
  let ia = near[j]
  let ib = near[j + 1]
  let sj = (q[ib] - q[ia])/(skew[ib] - skew[ia])/icp
  let step_min = (step_min + sj - abs(step_min - sj))/2
  let step_max = (step_max + sj + abs(step_max - sj))/2
  let j = j + 1
end

* least-squares slope through 150, 200 and 300 ps on each side
let sa = (skew[9] + skew[11] + skew[13])/3
let qm = (q[9] + q[11] + q[13])/3
let num = (skew[9] - sa)*(q[9] - qm) + (skew[11] - sa)*(q[11] - qm) + (skew[13] - sa)*(q[13] - qm)
let den = (skew[9] - sa)^2 + (skew[11] - sa)^2 + (skew[13] - sa)^2
let slope_far_up = num/den/icp
let sa = (skew[10] + skew[12] + skew[14])/3
let qm = (q[10] + q[12] + q[14])/3
let num = (skew[10] - sa)*(q[10] - qm) + (skew[12] - sa)*(q[12] - qm) + (skew[14] - sa)*(q[14] - qm)
let den = (skew[10] - sa)^2 + (skew[12] - sa)^2 + (skew[14] - sa)^2
let slope_far_dn = num/den/icp

let slope_max = step_max
let slope_min = step_min
foreach v slope_20 slope_50 slope_far_up slope_far_dn
  let slope_max = (slope_max + $v + abs(slope_max - $v))/2
  let slope_min = (slope_min + $v - abs(slope_min - $v))/2
end

* zero of the net charge, interpolated between neighbouring skews
* The skews sorted: -300 -200 -150 -50 -20 -10 -5 0 5 10 20 50 150 200 300.
compose sorted values 14 12 10 8 6 4 2 0 1 3 5 7 9 11 13
let zero = 1
let found = 0
let j = 0
while j lt 14
  let ia = sorted[j]
  let ib = sorted[j + 1]
  let qa = q[ia]
  let qb = q[ib]
  if (qa le 0) and (qb gt 0)
    let cross = skew[ia] + (skew[ib] - skew[ia])*(-qa)/(qb - qa)
    if abs(cross) lt abs(zero)
      let zero = cross
    end
    let found = found + 1
  end
  let j = j + 1
end
if found eq 0
  let bad = bad + 1
end
if found gt 1
  echo "progress: the net charge crosses zero $&found times"
end

* each side at zero skew, against the held current over the overlap of up and dn
meas tran vhalf avg v(vdd) from=0 to=1n
let vh = vhalf/2
let ta = t0s[0] - 0.5n
let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur when v(up)=$&vh rise=1 from=$&ta
meas tran uf when v(up)=$&vh fall=1 from=$&ta
meas tran dr when v(dn)=$&vh rise=1 from=$&ta
meas tran df when v(dn)=$&vh fall=1 from=$&ta
let bad = bad + (ur lt 0) + (uf lt 0) + (dr lt 0) + (df lt 0)
let overlap = (uf + df - abs(uf - df))/2 - (ur + dr + abs(ur - dr))/2
let overlap_ps = 1e12*overlap
let qup0_fc = 1e15*qup[0]
let qdn0_fc = 1e15*qdn[0]
let up_form_pct = 100*qup[0]/(icp*overlap)
let dn_form_pct = 100*qdn[0]/(icp*overlap)
let balance_pct = 200*abs(qup[0] - qdn[0])/(qup[0] + qdn[0])

* report
let zero_ps = 1e12*zero
if bad gt 0
  let slope_min = -1e6
  let slope_max = 1e6
  let zero_ps = 1e6
  let balance_pct = 1e6
end
echo "iup_hold_ua = $&iup_hold_ua"
echo "idn_hold_ua = $&idn_hold_ua"
echo "icp_ua = $&icp_ua"
echo "slope_20 = $&slope_20"
echo "slope_50 = $&slope_50"
echo "step_min = $&step_min"
echo "step_max = $&step_max"
echo "slope_far_up = $&slope_far_up"
echo "slope_far_dn = $&slope_far_dn"
echo "slope_min = $&slope_min"
echo "slope_max = $&slope_max"
echo "zero_ps = $&zero_ps"
echo "overlap_ps = $&overlap_ps"
echo "qup0_fc = $&qup0_fc"
echo "qdn0_fc = $&qdn0_fc"
echo "up_form_pct = $&up_form_pct"
echo "dn_form_pct = $&dn_form_pct"
echo "balance_pct = $&balance_pct"
.endc
.end
