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
XMpd pd pd spd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 7 kOhm, the source sources' 1 kOhm scaled by their 7:1 current ratio
XRpd vdd spd vss sky130_fd_pr__res_high_po w=2 l=42

* filter the pMOS gate line
* 4 MOhm with 2.5 pF puts the corner near 16 kHz
XRf pd pf vss sky130_fd_pr__res_xhigh_po w=0.35 l=700
* 2.5 pF: half the capacitor of a 2 MOhm filter, so the diode charges it twice as fast during the bypass
XCf pf vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* filter bypass while the bias settles
* With fast high a pass gate shorts XRf, so pf follows the diode within about 1 us instead of 40 us.
* 2/1 um, a few kOhm against the 4 MOhm it bypasses
XMbp pd fastb pf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbn pd fast pf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter for the pfet gate
XMfi1 fastb fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMfi2 fastb fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pMOS sources of the two followers
* 14 units of 5 uA: 70 uA, covers the 48 uA that XRg carries at 0.3 V
XMx1 x1 pf sx1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 kOhm degeneration, 70 mV: x1 keeps 0.3 V of headroom at ss_hot with vprop 0.3 V below vcm
XRx1 vdd sx1 vss sky130_fd_pr__res_high_po w=14 l=42
* matches XMx1
XMx2 x2 pf sx2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Its current reaches the output one to one, so it is degenerated like XMx1 for flicker noise.
XRx2 vdd sx2 vss sky130_fd_pr__res_high_po w=14 l=42

* vprop-side follower
* lvt input, 40/0.5 um: its gate is part of the ripple capacitance on vprop
* At 160/1 um the pump's pulse decayed with 8.3 ns instead of R·Cr (cp testbench, tt).
XM1 x1 vprop s1 s1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=4 mult=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 2.6 pF dominant pole on x1
XCc1 x1 vdd sky130_fd_pr__cap_mim_m3_1 w=36 l=36
* level shift so that x1 sits above s1
* Its body is on its source: the 0.1 V less shift keeps XMx1 saturated at ss_hot.
XMf1 vdd x1 y1 y1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 40 uA follower sink, four units of XMr
* At 20 uA the wide sink's gate on y1 left 38 deg of margin at ff_cold.
XMs1 y1 ib_gm rs1 vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* a quarter of XRr for the four units
XRs1 rs1 vss vss sky130_fd_pr__res_high_po w=4 l=60
* feedback sink, 120/0.5 um and not degenerated, carries 22 to 118 uA at tt
* At vprop 0.3 V below vcm at ss_hot s1 sits near 35 mV, so this sink works in triode
* there and must be wide to keep the loop's gain. Its noise stays inside the loop.
XMfb1 s1 y1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=12 mult=12 ad=2.9 as=2.9 pd=20.6 ps=20.6

* vcm-side follower
* lvt input, twice the width of XM1: 30 mV more room for the sink below s2
* The Vgs difference to XM1 lowers the standing current by about 5 uA.
XM2 x2 vcm s2 s2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=8 mult=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
* feedback sink, driven from x2 directly, carries 22 to 118 uA at tt
* The gates of this sink and the copy (about 3 pF) are the dominant pole of the loop.
* A level shifter between x2 and these gates put a second slow pole in the loop and
* left 7 deg of margin at ff_cold. 80/4 um for flicker noise at the widest that keeps
* it saturated at 0.3 V and ss_hot.
XMfb2 s2 x2 d2 vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=8 mult=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
* 0.7 kOhm degeneration, as much as s2 leaves at 118 uA
XRd2 d2 vss vss sky130_fd_pr__res_high_po w=3 l=6

* degeneration
* 6.3 kOhm high_po, the same kind as the pump resistor, sets Gm
XRg s1 s2 vss sky130_fd_pr__res_high_po w=1 l=19

* output copy of the vcm side
* copy of XMfb2: 70 uA + Gm (vprop - vcm)
XMo iprop x2 do vss sky130_fd_pr__nfet_01v8 w=10 l=4 m=8 mult=8 ad=2.9 as=2.9 pd=20.6 ps=20.6
* matches XRd2
XRdo do vss vss sky130_fd_pr__res_high_po w=3 l=6

* wire loads
Cwx1 x1 vss 5f
Cwx2 x2 vss 5f
Cwpf pf vss 10f
Cwo iprop vss 10f
.ends gm
