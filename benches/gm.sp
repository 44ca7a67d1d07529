OPHID transconductor testbench
.include ../spice/gm.spice

Vsupply vdd 0 {vdd}

* bias current from a pMOS mirror fed by a reference sink
Iref pref 0 10u
XPr pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPo ib_gm pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm through a 1 kOhm poly source impedance
Vcm vcm_src 0 0.9
XRcm vcm_src vcm 0 sky130_fd_pr__res_high_po w=1 l=3
XCcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vprop through the 10 kOhm pump resistor from vcm
Vdiff vprop_src vcm dc 0
XRp vprop_src vprop 0 sky130_fd_pr__res_high_po w=1 l=28.4

XG vprop vcm ib_gm iprop vdd 0 gm

* tail load, pMOS diode like the ring's tail input
Vtail iprop tail 0
XPt tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

.option method=trap
.control
set num_threads=1

* sweep vprop - vcm over +-0.3 V
dc Vdiff -0.3 0.3 0.01
let itail = -i(Vtail)
let g = deriv(itail)
let n = length(itail)
let mid = (n-1)/2
let i0_ua = itail[mid]*1e6
let gm_us = g[mid]*1e6
let dev = abs(g/g[mid] - 1)
let gm_linearity_pct = 100*vecmax(dev)
let vtail_v = v(tail)[mid]
echo "progress: tail node at $&vtail_v V at vprop = vcm"
echo "gm_us = $&gm_us"
echo "i0_ua = $&i0_ua"
echo "gm_linearity_pct = $&gm_linearity_pct"
.endc
.end
