t2d testbench: count, sign and overrange at 600 MHz and 1.2 GHz

.include ../spice/t2d.spice

* stimulus driver, two inverters with real edges
.subckt tb_drv a y vdd vss
XMP1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* two-input nand for the clock select
.subckt tb_nand a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* power the bench
Vdd vdd 0 {vdd}
Vss vss 0 0

* source 10 uA through a pfet mirror, as the bias block does
Iref nbp 0 10u
XMPB1 nbp nbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 ib nbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the ring clock at 600 MHz until 207 ns, then at 1.2 GHz
* The ring edges lead ref by 300 ps, as the feedback divider's delay does in lock.
* Run each source only in its own section, so that the idle one adds no breakpoints.
Vc600 c600 0 pulse(0 {vdd} 1.2667n 300p 300p 0.5333n 1.666667n 123)
Vc1200 c1200 0 pulse(0 {vdd} 207.1250n 200p 200p 0.2167n 0.833333n)
Vsel sel 0 pwl(0 0 207.000n 0 207.050n {vdd})
Xseld sel seld vdd vss tb_drv
XMPS selinv seld vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS selinv seld vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsa c600 selinv na vdd vss tb_nand
Xsb c1200 seld nb vdd vss tb_nand
Xsc na nb ck0 vdd vss tb_nand
Xck ck0 clk vdd vss tb_drv

* drive ref at 50 MHz
Vref refs 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
Xref refs ref vdd vss tb_drv

* shape up and dn as a PFD does: the later input rises at the end of the pulse, and both fall 100 ps later
Vup ups 0 pwl(
+ 0.000n 0
+ 30.000n 0
+ 30.050n {vdd}
+ 30.100n {vdd}
+ 30.150n 0
+ 50.000n 0
+ 50.050n {vdd}
+ 50.600n {vdd}
+ 50.650n 0
+ 70.000n 0
+ 70.050n {vdd}
+ 72.100n {vdd}
+ 72.150n 0
+ 90.000n 0
+ 90.050n {vdd}
+ 95.100n {vdd}
+ 95.150n 0
+ 110.000n 0
+ 110.050n {vdd}
+ 110.100n {vdd}
+ 110.150n 0
+ 130.000n 0
+ 130.050n {vdd}
+ 130.100n {vdd}
+ 130.150n 0
+ 150.000n 0
+ 150.050n {vdd}
+ 150.100n {vdd}
+ 150.150n 0
+ 170.000n 0
+ 170.050n {vdd}
+ 189.100n {vdd}
+ 189.150n 0
+ 190.000n 0
+ 190.050n {vdd}
+ 210.000n {vdd}
+ 210.050n 0
+ 230.000n 0
+ 230.050n {vdd}
+ 230.100n {vdd}
+ 230.150n 0
+ 250.000n 0
+ 250.050n {vdd}
+ 250.600n {vdd}
+ 250.650n 0
+ 270.000n 0
+ 270.050n {vdd}
+ 272.100n {vdd}
+ 272.150n 0
+ 290.000n 0
+ 290.050n {vdd}
+ 295.100n {vdd}
+ 295.150n 0
+ 310.000n 0
+ 310.050n {vdd}
+ 310.100n {vdd}
+ 310.150n 0
+ 330.000n 0
+ 330.050n {vdd}
+ 330.100n {vdd}
+ 330.150n 0
+ 350.000n 0
+ 350.050n {vdd}
+ 350.100n {vdd}
+ 350.150n 0
+ 370.000n 0
+ 370.050n {vdd}
+ 389.100n {vdd}
+ 389.150n 0
+ )
Vdn dns 0 pwl(
+ 0.000n 0
+ 11.000n 0
+ 11.050n {vdd}
+ 30.100n {vdd}
+ 30.150n 0
+ 50.500n 0
+ 50.550n {vdd}
+ 50.600n {vdd}
+ 50.650n 0
+ 72.000n 0
+ 72.050n {vdd}
+ 72.100n {vdd}
+ 72.150n 0
+ 95.000n 0
+ 95.050n {vdd}
+ 95.100n {vdd}
+ 95.150n 0
+ 105.000n 0
+ 105.050n {vdd}
+ 110.100n {vdd}
+ 110.150n 0
+ 129.500n 0
+ 129.550n {vdd}
+ 130.100n {vdd}
+ 130.150n 0
+ 148.000n 0
+ 148.050n {vdd}
+ 150.100n {vdd}
+ 150.150n 0
+ 189.000n 0
+ 189.050n {vdd}
+ 189.100n {vdd}
+ 189.150n 0
+ 211.000n 0
+ 211.050n {vdd}
+ 230.100n {vdd}
+ 230.150n 0
+ 250.500n 0
+ 250.550n {vdd}
+ 250.600n {vdd}
+ 250.650n 0
+ 272.000n 0
+ 272.050n {vdd}
+ 272.100n {vdd}
+ 272.150n 0
+ 295.000n 0
+ 295.050n {vdd}
+ 295.100n {vdd}
+ 295.150n 0
+ 305.000n 0
+ 305.050n {vdd}
+ 310.100n {vdd}
+ 310.150n 0
+ 329.500n 0
+ 329.550n {vdd}
+ 330.100n {vdd}
+ 330.150n 0
+ 348.000n 0
+ 348.050n {vdd}
+ 350.100n {vdd}
+ 350.150n 0
+ 389.000n 0
+ 389.050n {vdd}
+ 389.100n {vdd}
+ 389.150n 0
+ )
Xup ups up vdd vss tb_drv
Xdn dns dn vdd vss tb_drv

* hold clr for the first cycle and cal low
* set ratio 15 and N/4 = 3 at 600 MHz, then ratio 31 and N/4 = 6 at 1.2 GHz
Vclr clrs 0 pwl(0 {vdd} 28n {vdd} 28.05n 0)
Xclr clrs clr vdd vss tb_drv
Vcal cals 0 0
Xcal cals cal vdd vss tb_drv
Vhi his 0 {vdd}
Xhi his hi vdd vss tb_drv
Xn2 selinv n2 vdd vss tb_drv
Xn4 seld n4 vdd vss tb_drv
Xr4 seld ratio4 vdd vss tb_drv

* load each output of the converter with 5 fF
Xdut up dn clk ref n2 hi n4 hi hi hi hi ratio4 cal clr ib cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd vss t2d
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

.option method=trap bypass=1
.save v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5) v(cnt6) v(cnt7) v(cnt8) v(cnt9) v(sign) v(ovr) v(vdd) v(xdut.below)
.control
set num_threads=1
tran 200p 392n
rusage totiter traniter tranpoints time
let vmid = 0.5 * mean(v(vdd))

* list the cases: ref edge, group (0 up 600, 1 dn 600, 2 up 1200, 3 dn 1200, 4 fb stopped), error, sign and ovr
* An expected ovr of 9 accepts either value, where the predicted trip lies within 0.7 ns of the close or a dn pulse starts at the previous close.
compose tc values 3e-08 5e-08 7e-08 9e-08 1.1e-07 1.3e-07 1.5e-07 1.7e-07 1.9e-07 2.3e-07 2.5e-07 2.7e-07 2.9e-07 3.1e-07 3.3e-07 3.5e-07 3.7e-07
compose grp values 1 0 0 0 1 1 1 0 4 3 2 2 2 3 3 3 2
compose err values 19 0.5 2 5 5 0.5 2 19 0 19 0.5 2 5 5 0.5 2 19
compose esign values 0 1 1 1 0 0 0 1 1 0 1 1 1 0 0 0 1
compose eovr values 1 0 0 1 1 0 0 1 1 1 0 0 9 9 0 0 1
let ncase = 17
let eff = vector(ncase)
let cnt = vector(ncase)
let monotonic = 1
let ovr_ok = 1
let sign_ok = 1
let done_ns_max = 0
let count_2ns_1200 = -1
let c05u = -1
let c2u = -1
let c05d = -1
let c2d = -1
* read each case 1 ns before and 1 ns after the next ref edge, where the logic samples it
let i = 0
while i < ncase
  let tr = tc[i] + 19n
  let th = tc[i] + 21n
  let tt = tc[i]
  let c = 0
  let ch = 0
  let w = 1
  foreach bit cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
    let b = -1
    meas tran b find v($bit) at=$&tr
    let bh = -1
    meas tran bh find v($bit) at=$&th
    if b < -0.5 or bh < -0.5
      echo "measure failed: $bit near $&tr"
      let monotonic = 0
    end
    if b > vmid
      let c = c + w
    end
    if bh > vmid
      let ch = ch + w
    end
    let w = 2 * w
  end
  if ch <> c
    echo "count changed across the next ref edge: $&c then $&ch"
    let monotonic = 0
  end
  let s = -1
  meas tran s find v(sign) at=$&tr
  let sh = -1
  meas tran sh find v(sign) at=$&th
  let ov = -1
  meas tran ov find v(ovr) at=$&tr
  let ovh = -1
  meas tran ovh find v(ovr) at=$&th
  if s < -0.5 or sh < -0.5
    let sign_ok = 0
  end
  if ov < -0.5 or ovh < -0.5
    let ovr_ok = 0
  end
  if (s > vmid) <> (sh > vmid)
    echo "sign changed across the next ref edge"
    let sign_ok = 0
  end
  if (ov > vmid) <> (ovh > vmid)
    echo "ovr changed across the next ref edge"
    let ovr_ok = 0
  end
  let sv = 0
  if s > vmid
    let sv = 1
  end
  let ovv = 0
  if ov > vmid
    let ovv = 1
  end
  let cnt[i] = c
  let e = c
  if ovv > 0
    let e = 1024
  end
  let eff[i] = e
  if sv <> esign[i]
    let sign_ok = 0
  end
  if eovr[i] < 2
    if ovv <> eovr[i]
      let ovr_ok = 0
    end
  end
  if ovv = 0 and c > 0
    let td = -1
    meas tran td when v(xdut.below)=$&vmid fall=1 from=$&tt to=$&tr
    if td > -0.5
      let donens = (td - tt) * 1e9
      if donens > done_ns_max
        let done_ns_max = donens
      end
    end
  end
  if grp[i] = 2
    if err[i] = 2
      let count_2ns_1200 = c
      let c2u = c
    end
    if err[i] = 0.5
      let c05u = c
    end
  end
  if grp[i] = 3
    if err[i] = 2
      let c2d = c
    end
    if err[i] = 0.5
      let c05d = c
    end
  end
  let g = grp[i]
  let ee = err[i]
  echo "case $&i: group $&g error $&ee ns count $&c sign $&sv ovr $&ovv"
  let i = i + 1
end
* check that within a group a larger error never reads less, with ovr above every count
let i = 0
while i < ncase
  let j = 0
  while j < ncase
    if grp[j] = grp[i]
      if err[j] > err[i]
        if eff[j] < eff[i]
          let monotonic = 0
        end
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
let lsb_ps_1200 = -1
* take the error per count from the 0.5 and 2 ns cases of both signs
let span = (c2u - c05u) + (c2d - c05d)
if span > 0
  let lsb_ps_1200 = 2 * 1500 / span
end
echo "monotonic = $&monotonic"
echo "done_ns_max = $&done_ns_max"
echo "ovr_ok = $&ovr_ok"
echo "sign_ok = $&sign_ok"
echo "count_2ns_1200 = $&count_2ns_1200"
echo "lsb_ps_1200 = $&lsb_ps_1200"

* read fb stopped and fb after the window as the logic's lost feedback does: ovr with a count of 0
let lost_fb_count = cnt[7] + cnt[8] + cnt[16]
echo "lost_fb_count = $&lost_fb_count"
.endc
.end
