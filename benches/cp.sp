OPHID cp testbench
.include ../spice/cp.spice
.include ../spice/bias.spice
.include ../spice/gm.spice
.include ../spice/idac.spice
.include ../spice/vco.spice

* supply
Vdd vdd 0 {vdd}

* two-inverter driver
.subckt drv in out vdd
XMap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMan mid in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn out mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drv

* bias currents into the forced pump's pins, as the bias block delivers them
Ibcp vdd ib_cp 14u
Ibvcm vdd ib_vcm 10u

* bias block for the loaded pump and its transconductor
Ven en_src 0 {vdd}
Xen en_src en vdd drv
Vlo lo_src 0 0
Xlo lo_src lo vdd drv
Vhi hi_src 0 {vdd}
Xhi hi_src hi vdd drv
XB en ib_cp2 ib_gm ib_dac ib_t2d ib_vcm2 ib_ring vdd 0 bias
* receiver of the t2d's share
XLt2d ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code lines, set from the control block
Vc0 c0 0 0
Xc0 c0 icp0 vdd drv
Vc1 c1 0 0
Xc1 c1 icp1 vdd drv
Vc2 c2 0 0
Xc2 c2 icp2 vdd drv
Vc3 c3 0 0
Xc3 c3 icp3 vdd drv
Vc4 c4 0 0
Xc4 c4 icp4 vdd drv
Vc5 c5 0 0
Xc5 c5 icp5 vdd drv

* steady switch levels for the dc cases
Vsup sup 0 0
Xsup sup fup vdd drv
Vsupb supb 0 0
Xsupb supb fupb vdd drv
Vsdn sdn 0 0
Xsdn sdn fdn vdd drv
Vsdnb sdnb 0 0
Xsdnb sdnb fdnb vdd drv

* forced pump: vprop held at vcm plus voff through a 0 V ammeter
Xforced fup fupb fdn fdnb icp0 icp1 icp2 icp3 icp4 icp5 ib_cp ib_vcm fprop fvcm vdd 0 cp
Vam fprop fset 0
Voff fset fvcm 0

* loaded pump: the real R and Cr, a 1 ns up pulse at 5 ns and a 1 ns dn pulse at 35 ns
.param edge=50p
* each source sits on an offset that the dc cases use to hold the pump up or dn
Vpup pup oup PULSE(0 {vdd} 5n {edge} {edge} {1n-edge} 1u)
Vpupb pupb oupb PULSE({vdd} 0 5n {edge} {edge} {1n-edge} 1u)
Vpdn pdn odn PULSE(0 {vdd} 35n {edge} {edge} {1n-edge} 1u)
Vpdnb pdnb odnb PULSE({vdd} 0 35n {edge} {edge} {1n-edge} 1u)
Voup oup 0 0
Voupb oupb 0 0
Vodn odn 0 0
Vodnb odnb 0 0
Xpup pup lup vdd drv
Xpupb pupb lupb vdd drv
Xpdn pdn ldn vdd drv
Xpdnb pdnb ldnb vdd drv
Xloaded lup lupb ldn ldnb icp0 icp1 icp2 icp3 icp4 icp5 ib_cp2 ib_vcm2 lprop lvcm vdd 0 cp

* the transconductor on vprop, loaded as in the chip
XG lprop lvcm ib_gm lo iprop vdd 0 gm
XI lo lo lo lo lo lo lo lo lo lo hi ib_dac iprop vdd 0 idac
XV iprop ib_ring lo lo lo lo hi lo clk vdd 0 vco
* tail wire, 100 um
Cwtail iprop 0 10f

.control
set num_threads=1
option method=trap

* read the supply
* Results go into control variables because every op starts a new plot.
op
let vsup = v(vdd)
set vv = "$&vsup"
set nv = "-$&vsup"
set worst = 0
set span = 0
set icp_up = -1
set icp_dn = -1
set vcm_v = -1

* step through codes and vprop offsets
foreach code 16 40 63
  let c = $code
  let b0 = $vv*(c - 2*floor(c/2))
  let b1 = $vv*(floor(c/2) - 2*floor(c/4))
  let b2 = $vv*(floor(c/4) - 2*floor(c/8))
  let b3 = $vv*(floor(c/8) - 2*floor(c/16))
  let b4 = $vv*(floor(c/16) - 2*floor(c/32))
  let b5 = $vv*(floor(c/32) - 2*floor(c/64))
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  foreach off -0.3 0 0.3
    alter voff dc = $off

    * idle: both currents into vcm
    alter vsup dc = 0
    alter vsupb dc = $vv
    alter vsdn dc = 0
    alter vsdnb dc = $vv
    op
    let i0 = i(vam)
    let vi = v(fvcm)
    let vl = v(lvcm)
    set i0 = "$&i0"
    set vcm_idle = "$&vi"
    if ($code = 40) and ($off = 0)
      set vcm_v = "$&vl"
    end

    * up current into vprop
    alter vsup dc = $vv
    alter vsupb dc = 0
    op
    let iu = i(vam) - $i0
    let dev = abs(v(fvcm) - $vcm_idle)
    let span = ($span + dev + abs($span - dev))/2
    set iu = "$&iu"
    set span = "$&span"

    * dn current out of vprop
    alter vsup dc = 0
    alter vsupb dc = $vv
    alter vsdn dc = $vv
    alter vsdnb dc = 0
    op
    let id = $i0 - i(vam)
    let dev = abs(v(fvcm) - $vcm_idle)
    let span = ($span + dev + abs($span - dev))/2
    let mm = 200*abs($iu - id)/(abs($iu) + abs(id))
    let worst = ($worst + mm + abs($worst - mm))/2
    let iu_ua = 1e6*$iu
    let id_ua = 1e6*id
    set span = "$&span"
    set worst = "$&worst"
    echo "code $code, vprop - vcm = $off V: up $&iu_ua uA, dn $&id_ua uA, mismatch $&mm %"
    if ($code = 40) and ($off = 0)
      set icp_up = "$&iu_ua"
      set icp_dn = "$&id_ua"
    end
  end
end

* hold the loaded pump up, then dn, at code 40
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $vv
alter vc4 dc = 0
alter vc5 dc = $vv
alter vsup dc = 0
alter vsupb dc = $vv
alter vsdn dc = 0
alter vsdnb dc = $vv
alter voff dc = 0
alter voup dc = $vv
alter voupb dc = $nv
op
let vp = v(lprop) - v(lvcm)
let vc = v(lvcm)
set vcm_up = "$&vc"
set vprop_up = "$&vp"
alter voup dc = 0
alter voupb dc = 0
alter vodn dc = $vv
alter vodnb dc = $nv
op
let vp = v(lprop) - v(lvcm)
let vc = v(lvcm)
set vcm_dn = "$&vc"
set vprop_dn = "$&vp"
alter vodn dc = 0
alter vodnb dc = 0
echo "loaded pump held: vprop - vcm = $vprop_up V up, $vprop_dn V dn"

* 1 ns pulses into R, Cr and the transconductor
* The ripple pole is the time vprop - vcm takes to fall from 60% to 60%/e of its
* peak, which is one time constant of a single-pole decay.
tran 5p 62n 0 20p
let dv = v(lprop) - v(lvcm)
meas tran base avg dv from=3n to=4.9n
meas tran peak max dv from=4.9n to=20n
meas tran vcm_hi max v(lvcm) from=4.9n to=30n
meas tran vcm_lo min v(lvcm) from=4.9n to=30n
let up_a = base + 0.6*(peak - base)
let up_b = base + 0.6*(peak - base)/exp(1)
let tua = -1
let tub = -1
meas tran tua when dv=$&up_a fall=1 from=6n
meas tran tub when dv=$&up_b fall=1 from=6n
meas tran base_dn avg dv from=33n to=34.9n
meas tran trough min dv from=34.9n to=50n
let dn_a = base_dn + 0.6*(trough - base_dn)
let dn_b = base_dn + 0.6*(trough - base_dn)/exp(1)
let tda = -1
let tdb = -1
meas tran tda when dv=$&dn_a rise=1 from=36n
meas tran tdb when dv=$&dn_b rise=1 from=36n
let tau_up = tub - tua
let tau_dn = tdb - tda
let bad_tau = (tua lt 0) or (tub lt 0) or (tda lt 0) or (tdb lt 0)
echo "progress: decay after up $&tau_up s, after dn $&tau_dn s"
* report
let icp_up_ua = $icp_up
let icp_dn_ua = $icp_dn
let mismatch_pct = $worst
let vcm_v = $vcm_v
let vcm_shift_mv = 1000*abs($vcm_up - $vcm_dn)
let vcm_load_mv = 1000*$span
let vprop_peak_mv = 1000*(peak - base)
let vcm_kick_mv = 1000*(vcm_hi - vcm_lo)
let ripple_pole_ns = 1e9*(tau_up + tau_dn + abs(tau_up - tau_dn))/2
if bad_tau
  let ripple_pole_ns = 1e6
end
echo "icp_up_ua = $&icp_up_ua"
echo "icp_dn_ua = $&icp_dn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "vcm_v = $&vcm_v"
echo "vcm_shift_mv = $&vcm_shift_mv"
echo "vcm_load_mv = $&vcm_load_mv"
echo "vprop_peak_mv = $&vprop_peak_mv"
echo "vcm_kick_mv = $&vcm_kick_mv"
echo "ripple_pole_ns = $&ripple_pole_ns"
.endc
.end
