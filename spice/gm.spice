* OPHID proportional transconductor
.subckt gm vprop vcm ib_gm iprop vdd vss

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

* flipped followers, one per input
* 14 units of 5 uA: 70 uA, the output copy adds 5% from its higher drain voltage
XMx1 x1 pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 14 units of 5 uA: 70 uA, the output copy adds 5% from its higher drain voltage
XMx2 x2 pf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide lvt input, weak inversion keeps Vgs near 0.35 V
XM1 x1 vprop s1 s1 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.6 ps=20.6
* matches XM1
XM2 x2 vcm s2 s2 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=16 ad=2.9 as=2.9 pd=20.6 ps=20.6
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
* feedback sink, carries 15 to 135 uA, long and degenerated for low flicker noise
XMfb1 s1 y1 d1 vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 1 kOhm degeneration, 0.14 V at the top of the range
XRd1 d1 vss vss sky130_fd_pr__res_high_po w=2 l=6
* feedback sink, carries 15 to 135 uA, long and degenerated for low flicker noise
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
