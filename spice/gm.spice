* OPHID proportional transconductor
.subckt gm vprop vcm ib_gm fast iprop vdd vss

* bias receiver
* diode for the 10 uA from the bias block, long for low flicker noise
XMr ib_gm ib_gm rr vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 20 kOhm degeneration, 0.2 V drop
XRr rr vss vss sky130_fd_pr__res_high_po w=1 l=60
* 1:1 copy into the pMOS diode, matches XMr
XMr2 pd ib_gm rr2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches XRr
XRr2 rr2 vss vss sky130_fd_pr__res_high_po w=1 l=60
* pMOS diode, two units of 5 uA
XMpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* filter the pMOS gate line
* 1 MOhm with 5 pF puts the corner near 30 kHz
XRf pd pf vss sky130_fd_pr__res_xhigh_po w=0.35 l=175
* 5 pF filter capacitor
XCf pf vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* filter bypass while the bias settles
* With fast high a pass gate shorts XRf, so pf follows the diode in tens of ns instead of 14 us.
* 2/1 um, a few kOhm against the 1 MOhm it bypasses
XMbp pd fastb pf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn pd fast pf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter for the pfet gate
XMfi1 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMfi2 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* flipped followers, one per input
* 14 units of 5 uA: 70 uA, the output copy adds 5% from its higher drain voltage
XMx1 x1 pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 14 units of 5 uA: 70 uA, the output copy adds 5% from its higher drain voltage
XMx2 x2 pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt input, 40/0.5 um: its gate is part of the ripple capacitance on vprop
* At 160/1 um the pump's pulse decayed with 8.3 ns instead of R·Cr (cp testbench, tt).
XM1 x1 vprop s1 s1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* matches XM1
XM2 x2 vcm s2 s2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* level shift so that x sits above the input source
XMf1 vdd x1 y1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* level shift so that x sits above the input source
XMf2 vdd x2 y2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA follower sink, matches XMr
XMs1 y1 ib_gm rs1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches XRr
XRs1 rs1 vss vss sky130_fd_pr__res_high_po w=1 l=60
* 10 uA follower sink, matches XMr
XMs2 y2 ib_gm rs2 vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches XRr
XRs2 rs2 vss vss sky130_fd_pr__res_high_po w=1 l=60
* vprop-side feedback sink, 20/0.5 um and not degenerated, carries 15 to 135 uA
* Its noise stays inside the follower loop, so it is short for speed and headroom. With
* the long degenerated sink the slewing y1 pulled vprop through the input gate and held
* it up to 60 mV above vcm for 8 ns after each pump pulse.
XMfb1 s1 y1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
* vcm-side feedback sink, carries 15 to 135 uA, long and degenerated for low flicker noise
XMfb2 s2 y2 d2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* matches XRd1
XRd2 d2 vss vss sky130_fd_pr__res_high_po w=2 l=6

* degeneration
* 5 kOhm high_po, the same kind as the pump resistor, sets Gm
XRg s1 s2 vss sky130_fd_pr__res_high_po w=1 l=15

* output copy of the vcm side
* copy of XMfb2: 75 uA + Gm (vprop - vcm)
XMo iprop y2 do vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* matches XRd2
XRdo do vss vss sky130_fd_pr__res_high_po w=2 l=6

* wire loads
Cwx1 x1 vss 5f
Cwx2 x2 vss 5f
Cwpf pf vss 10f
Cwo iprop vss 10f
.ends gm
