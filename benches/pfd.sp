OPHID pfd testbench
.include ../spice/pfd.spice

.param tref=20n edge=50p

* supply
Vdd vdd 0 {vdd}

* driver, pfd and loads, one copy per skew
.subckt probe refsrc fbsrc clrsrc hold_up hold_dn vdd
* two-inverter drivers, light first stage
XMa1 refa refsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMa2 refa refsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMa3 ref refa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa4 ref refa 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb1 fba fbsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2 fba fbsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMb3 fb fba vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb4 fb fba 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc1 clra clrsrc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc2 clra clrsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMc3 clr clra vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc4 clr clra 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* detector under test
Xpfd ref fb clr hold_up hold_dn up upb dn dnb vdd 0 pfd

* pump switch gates: 6 um pfets on up and upb, 3 um nfets on dn and dnb
XLu1 vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLu2 vdd upb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XLd1 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XLd2 0 dnb 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* t2d inputs: an inverter of about 5 fF on up and on dn
XTu1 tu up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTu2 tu up 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XTd1 td dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTd2 td dn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* routing to the pump and t2d, about 20 um
Cwup up 0 2f
Cwupb upb 0 2f
Cwdn dn 0 2f
Cwdnb dnb 0 2f
.ends probe

* stimulus: measured edges at 2 ns, clear asserted from 8 ns, edges under clear at 22 ns
* Keep the 1 ps edge pairs near t = 0: at 22 ns ngspice cut its step to 2.5e-24 s and stopped.
.param t1=2n t2=22n
Vref refsrc 0 PWL(0 0 {t1} 0 {t1+edge} {vdd} {t1+tref/2} {vdd} {t1+tref/2+edge} 0
+ {t2} 0 {t2+edge} {vdd})
Vclr clrsrc 0 PWL(0 0 8n 0 {8n+edge} {vdd})
Vfb1 fb1 0 PWL(0 0 {t1-1n} 0 {t1-1n+edge} {vdd} {t1-1n+tref/2} {vdd} {t1-1n+tref/2+edge} 0
+ {t2-1n} 0 {t2-1n+edge} {vdd})
Vfb2 fb2 0 PWL(0 0 {t1-1p} 0 {t1-1p+edge} {vdd} {t1-1p+tref/2} {vdd} {t1-1p+tref/2+edge} 0
+ {t2-100p} 0 {t2-100p+edge} {vdd})
Vfb3 fb3 0 PWL(0 0 {t1+1p} 0 {t1+1p+edge} {vdd} {t1+1p+tref/2} {vdd} {t1+1p+tref/2+edge} 0
+ {t2+100p} 0 {t2+100p+edge} {vdd})
Vfb4 fb4 0 PWL(0 0 {t1+1n} 0 {t1+1n+edge} {vdd} {t1+1n+tref/2} {vdd} {t1+1n+tref/2+edge} 0
+ {t2+1n} 0 {t2+1n+edge} {vdd})

* skews of -1 ns, -1 ps, +1 ps, +1 ns (positive: fb late)
X1 refsrc fb1 clrsrc 0 0 vdd probe
X2 refsrc fb2 clrsrc 0 0 vdd probe
X3 refsrc fb3 clrsrc 0 0 vdd probe
X4 refsrc fb4 clrsrc 0 0 vdd probe

* hold copy: hold_up from 4 to 24 ns, hold_dn from 28 to 48 ns, free from 48 ns
* Each hold window gets a late fb (an up error) and then an early fb (a dn error).
Vref5 ref5 0 PWL(0 0 6n 0 {6n+edge} {vdd} 12n {vdd} {12n+edge} 0 19n 0 {19n+edge} {vdd} 22n {vdd} {22n+edge} 0
+ 30n 0 {30n+edge} {vdd} 36n {vdd} {36n+edge} 0 43n 0 {43n+edge} {vdd} 46n {vdd} {46n+edge} 0
+ 52n 0 {52n+edge} {vdd} 58n {vdd} {58n+edge} 0)
Vfb5 fb5 0 PWL(0 0 9n 0 {9n+edge} {vdd} 13n {vdd} {13n+edge} 0 16n 0 {16n+edge} {vdd} 22n {vdd} {22n+edge} 0
+ 33n 0 {33n+edge} {vdd} 37n {vdd} {37n+edge} 0 40n 0 {40n+edge} {vdd} 46n {vdd} {46n+edge} 0
+ 53n 0 {53n+edge} {vdd} 58n {vdd} {58n+edge} 0)
Vhup5 hup5 0 PWL(0 0 4n 0 {4n+edge} {vdd} 24n {vdd} {24n+edge} 0)
Vhdn5 hdn5 0 PWL(0 0 28n 0 {28n+edge} {vdd} 48n {vdd} {48n+edge} 0)
* hold lines through a minimum inverter pair, as from the loop logic
XMh1 hupa hup5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh2 hupa hup5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh3 hup hupa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh4 hup hupa 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh5 hdna hdn5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh6 hdna hdn5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh7 hdn hdna vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh8 hdn hdna 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
X5 ref5 fb5 0 hup hdn vdd probe

.control
set num_threads=1
option method=trap
tran 0.1p 60n 0 2p

* find the half-supply threshold
meas tran vdd_v avg v(vdd) from=0 to=1n
let vh = vdd_v/2

* measure the first edge pair of every copy
let net = vector(4)
let overlap = vector(4)
let bad = 0
let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur when v(x1.up)=$&vh rise=1 from=0.5n
meas tran uf when v(x1.up)=$&vh fall=1 from=0.5n
meas tran dr when v(x1.dn)=$&vh rise=1 from=0.5n
meas tran df when v(x1.dn)=$&vh fall=1 from=0.5n
let bad = bad + (ur lt 0 or uf lt 0 or dr lt 0 or df lt 0)
let net[0] = (uf - ur) - (df - dr)
let overlap[0] = (uf + df - abs(uf - df))/2 - (ur + dr + abs(ur - dr))/2
echo "copy 1: up $&ur to $&uf, dn $&dr to $&df"

let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur when v(x2.up)=$&vh rise=1 from=0.5n
meas tran uf when v(x2.up)=$&vh fall=1 from=0.5n
meas tran dr when v(x2.dn)=$&vh rise=1 from=0.5n
meas tran df when v(x2.dn)=$&vh fall=1 from=0.5n
let bad = bad + (ur lt 0 or uf lt 0 or dr lt 0 or df lt 0)
let net[1] = (uf - ur) - (df - dr)
let overlap[1] = (uf + df - abs(uf - df))/2 - (ur + dr + abs(ur - dr))/2
echo "copy 2: up $&ur to $&uf, dn $&dr to $&df"

let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur when v(x3.up)=$&vh rise=1 from=0.5n
meas tran uf when v(x3.up)=$&vh fall=1 from=0.5n
meas tran dr when v(x3.dn)=$&vh rise=1 from=0.5n
meas tran df when v(x3.dn)=$&vh fall=1 from=0.5n
let bad = bad + (ur lt 0 or uf lt 0 or dr lt 0 or df lt 0)
let net[2] = (uf - ur) - (df - dr)
let overlap[2] = (uf + df - abs(uf - df))/2 - (ur + dr + abs(ur - dr))/2
echo "copy 3: up $&ur to $&uf, dn $&dr to $&df"

let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur when v(x4.up)=$&vh rise=1 from=0.5n
meas tran uf when v(x4.up)=$&vh fall=1 from=0.5n
meas tran dr when v(x4.dn)=$&vh rise=1 from=0.5n
meas tran df when v(x4.dn)=$&vh fall=1 from=0.5n
let bad = bad + (ur lt 0 or uf lt 0 or dr lt 0 or df lt 0)
let net[3] = (uf - ur) - (df - dr)
let overlap[3] = (uf + df - abs(uf - df))/2 - (ur + dr + abs(ur - dr))/2
echo "copy 4: up $&ur to $&uf, dn $&dr to $&df"

* check that clear holds both outputs low through the edges at 22 ns
let clrmax = 0
meas tran umax max v(x1.up) from=21n to=26n
meas tran dmax max v(x1.dn) from=21n to=26n
let clrmax = (umax + clrmax + abs(umax - clrmax))/2
let clrmax = (dmax + clrmax + abs(dmax - clrmax))/2
meas tran umax max v(x2.up) from=21n to=26n
meas tran dmax max v(x2.dn) from=21n to=26n
let clrmax = (umax + clrmax + abs(umax - clrmax))/2
let clrmax = (dmax + clrmax + abs(dmax - clrmax))/2
meas tran umax max v(x3.up) from=21n to=26n
meas tran dmax max v(x3.dn) from=21n to=26n
let clrmax = (umax + clrmax + abs(umax - clrmax))/2
let clrmax = (dmax + clrmax + abs(dmax - clrmax))/2
meas tran umax max v(x4.up) from=21n to=26n
meas tran dmax max v(x4.dn) from=21n to=26n
let clrmax = (umax + clrmax + abs(umax - clrmax))/2
let clrmax = (dmax + clrmax + abs(dmax - clrmax))/2

* check that up and upb cross together
meas tran t_up when v(x3.up)=$&vh rise=1 from=0.5n
meas tran t_upb when v(x3.upb)=$&vh fall=1 from=0.5n
meas tran t_dn when v(x3.dn)=$&vh rise=1 from=0.5n
meas tran t_dnb when v(x3.dnb)=$&vh fall=1 from=0.5n

* check the holds: the held output above 90% and the other below 10% of vdd
meas tran hu_upmin min v(x5.up) from=5n to=24n
meas tran hu_upbmax max v(x5.upb) from=5n to=24n
meas tran hu_dnmax max v(x5.dn) from=5n to=24n
meas tran hu_dnbmin min v(x5.dnb) from=5n to=24n
meas tran hd_dnmin min v(x5.dn) from=29n to=48n
meas tran hd_dnbmax max v(x5.dnb) from=29n to=48n
meas tran hd_upmax max v(x5.up) from=29n to=48n
meas tran hd_upbmin min v(x5.upb) from=29n to=48n
let vhi = 0.9*vdd_v
let vlo = 0.1*vdd_v
let hold_up_ok = (hu_upmin gt vhi) and (hu_dnbmin gt vhi) and (hu_upbmax lt vlo) and (hu_dnmax lt vlo)
let hold_dn_ok = (hd_dnmin gt vhi) and (hd_upbmin gt vhi) and (hd_dnbmax lt vlo) and (hd_upmax lt vlo)
echo "progress: hold_up window up min $&hu_upmin V, dn max $&hu_dnmax V"
echo "progress: hold_dn window dn min $&hd_dnmin V, up max $&hd_upmax V"

* check normal operation after release: a 1 ns up pulse at 52 ns and no dn error
let rur = -1
let ruf = -1
let rdr = -1
let rdf = -1
meas tran rur when v(x5.up)=$&vh rise=1 from=49n
meas tran ruf when v(x5.up)=$&vh fall=1 from=49n
meas tran rdr when v(x5.dn)=$&vh rise=1 from=49n
meas tran rdf when v(x5.dn)=$&vh fall=1 from=49n
let release_net_ps = 1e12*((ruf - rur) - (rdf - rdr))
let release_ok = (rur gt 0) and (ruf gt 0) and (rdr gt 0) and (rdf gt 0) and (abs(release_net_ps - 1000) lt 100)
echo "progress: after release up $&rur to $&ruf, dn $&rdr to $&rdf"
let hold_ok = hold_up_ok and hold_dn_ok and release_ok

* report
let reset_ps = 1e12*vecmax(overlap)
let pulse_1ps_up_ps = 1e12*net[2]
let pulse_1ps_dn_ps = -1e12*net[1]
let net_1ns_up_ps = 1e12*net[3]
let net_1ns_dn_ps = -1e12*net[0]
let gain_ok = (abs(net_1ns_up_ps - 1000) lt 100) and (abs(net_1ns_dn_ps - 1000) lt 100) and (bad eq 0)
let clr_max_mv = 1000*clrmax
let upb_skew_ps = 1e12*(t_upb - t_up)
let dnb_skew_ps = 1e12*(t_dnb - t_dn)
if bad gt 0
  let reset_ps = 1e6
  let pulse_1ps_up_ps = -1e6
  let pulse_1ps_dn_ps = -1e6
end
echo "reset_ps = $&reset_ps"
echo "pulse_1ps_up_ps = $&pulse_1ps_up_ps"
echo "pulse_1ps_dn_ps = $&pulse_1ps_dn_ps"
echo "net_1ns_up_ps = $&net_1ns_up_ps"
echo "net_1ns_dn_ps = $&net_1ns_dn_ps"
echo "gain_ok = $&gain_ok"
echo "clr_max_mv = $&clr_max_mv"
echo "upb_skew_ps = $&upb_skew_ps"
echo "dnb_skew_ps = $&dnb_skew_ps"
echo "release_net_ps = $&release_net_ps"
echo "hold_ok = $&hold_ok"
.endc
.end
