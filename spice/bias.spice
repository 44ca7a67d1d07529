* OPHID bias reference
.subckt bias en ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd vss

* enable inverter
* minimum inverter, drives only gates
XMen1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum inverter, drives only gates
XMen2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier core
* unit nMOS diode, long for strong inversion at 5 uA
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4x M1 (K = 4) sets the core current with R1
XM2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R1 about 40 kOhm sets 5 uA
XR1 rs vss vss sky130_fd_pr__res_high_po w=0.5 l=20
* pMOS mirror, long for output resistance
XMP1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pMOS diode of the core
XMP2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* weak pull-up, about 0.3 uA
XMsu1 st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* senses core current, overpowers the weak pull-up
XMsu2 st ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kicks the pMOS gate low
XMsu3 pg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* disarms the kick when off
XMsu4 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* disable switches
* holds the core pMOS gate at vdd
XMoff1 pg en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the core nMOS gate at vss
XMoff2 ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the CTAT pMOS gate at vdd
XMoff3 pc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds the CTAT loop gate at vss
XMoff4 cx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CTAT branch, Vgs/R2
* copy of the core current biases Ma
XMPa cx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Vgs reference device
XMa cx cr vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 m=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* follower that puts Vgs(Ma) across R2
XMb pc cx cr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R2 about 80 kOhm sets the CTAT current
XR2 cr vss vss sky130_fd_pr__res_high_po w=0.5 l=140
* CTAT pMOS diode
XMPc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dominant pole of the CTAT loop, 0.45 pF
* At 50 fF the loop had 24 deg of phase margin at ff_cold (local_loops bench).
XCc cx vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* compensated outputs, 10 uA each but the pump's 14 uA
* Both shares of ib_cp are 1.4 times wider: the pump LSB of 3.5 uA keeps the trim's
* code under 63 at the top of the guard window at ss_hot, where Gm*R is lowest.
XMOp1 ib_cp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.99 l=2 ad=1.157 as=1.157 pd=8.56 ps=8.56
* CTAT share, cancels the PTAT slope
XMOc1 ib_cp pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.63 l=2 ad=2.213 as=2.213 pd=15.84 ps=15.84
* PTAT share, about 45% of 10 uA
XMOp2 ib_gm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=2 ad=0.827 as=0.827 pd=6.28 ps=6.28
* CTAT share, cancels the PTAT slope
XMOc2 ib_gm pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.45 l=2 ad=1.58 as=1.58 pd=11.5 ps=11.5
* PTAT share, about 45% of 10 uA
XMOp3 ib_dac pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=2 ad=0.827 as=0.827 pd=6.28 ps=6.28
* CTAT share, cancels the PTAT slope
XMOc3 ib_dac pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.45 l=2 ad=1.58 as=1.58 pd=11.5 ps=11.5
* PTAT share, about 45% of 10 uA
XMOp4 ib_t2d pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=2 ad=0.827 as=0.827 pd=6.28 ps=6.28
* CTAT share, cancels the PTAT slope
XMOc4 ib_t2d pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.45 l=2 ad=1.58 as=1.58 pd=11.5 ps=11.5
* PTAT share, about 45% of 10 uA
XMOp5 ib_vcm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=2 ad=0.827 as=0.827 pd=6.28 ps=6.28
* CTAT share, cancels the PTAT slope
XMOc5 ib_vcm pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.45 l=2 ad=1.58 as=1.58 pd=11.5 ps=11.5
* the ring's fixed share, three outputs wide for 30 uA
XMOp6 ib_ring pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.85 l=2 m=3 ad=0.827 as=0.827 pd=6.28 ps=6.28
* CTAT share, cancels the PTAT slope
XMOc6 ib_ring pc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.45 l=2 m=3 ad=1.58 as=1.58 pd=11.5 ps=11.5

* wire loads
* core gate lines, 50 um each
Cwpg pg vss 5f
Cwng ng vss 5f
* CTAT gate line to the outputs, 100 um
Cwpc pc vss 10f
.ends bias
