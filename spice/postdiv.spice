* OPHID output divider

* TSPC back half, qb = x at the rising clk edge
* minimum devices: every flop here runs at 1.2 GHz or less into a few gates
.subckt postdiv_flop clk x qb vdd vss
XP1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 y x n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 qb clk n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4 n2 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* TSPC toggle flop with qb held low while hold is high
* minimum devices, as the flop above
* Hold only with clk low. Both dynamic nodes are then driven, so the stage stays static however long it is held.
.subckt postdiv_toggle clk hold qb vdd vss
XP1 x1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xback clk x qb vdd vss postdiv_flop
XNH qb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* inverter, p twice n: drives a few gates
.subckt postdiv_inv a y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* transmission gate, minimum: selects a quasi-static path
.subckt postdiv_tg a y on onb vdd vss
XN1 a on y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP1 a onb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

.subckt postdiv clk sel0 sel1 oe dclk vdd vss

* first toggle stage, held while div is low
* The ring clock keeps running, so the hold blocks the rise of x instead of forcing q1b.
* 0.84 um in the three-high pfet stack for 1.2 GHz at ss_hot
XT1P1 xt1 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1P2 xt2 divb xt1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1P3 xt clk xt2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XT1N1 xt q1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1N2 xt divb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xt1 clk xt q1b vdd vss postdiv_flop

* divide by 4 and 8
* Each stage is clocked by the rising edge of the one before, and the held state leaves every stage clock low.
Xt2 q1b divb q2b vdd vss postdiv_toggle
Xt3 q2b divb q3b vdd vss postdiv_toggle
Cwq1b q1b vss 0.5f
Cwq2b q2b vss 0.5f

* select the divided clock, q1b for 00 and 01
Xs0 sel0 sel0b vdd vss postdiv_inv
Xs1 sel1 sel1b vdd vss postdiv_inv
Xm0 q2b slow sel0b sel0 vdd vss postdiv_tg
Xm1 q3b slow sel0 sel0b vdd vss postdiv_tg
Xm2 q1b pick sel1b sel1 vdd vss postdiv_tg
Xm3 slow pick sel1 sel1b vdd vss postdiv_tg

* retime the selected clock on clk
* Every edge of rb then sits on a clk edge, so any select change gives whole clk cycles.
XRP1 xr1 pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 xr clk xr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN1 xr pick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xr clk xr rb vdd vss postdiv_flop

* gate clock, rises at a falling clk edge while dclk is low
* minimum: loads only the two gate flops
XGP1 g1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGP2 gck dclk g1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 gck clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGN2 gck dclk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* divide-by-1 gate, pass <= oe and sel 00 and not div
* Each gate flop waits for the other to clear, so the two paths are never enabled together, even when sel lands in a setup window.
* minimum devices: d changes only with the register bits and once per gate clock
XAP1 xa1 oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP2 xa1 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP3 xa1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP4 xa1 divb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP5 xa gck xa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAN1 xa oe na1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAN2 na1 sel0b na2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAN3 na2 sel1b na3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAN4 na3 divb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xga gck xa passb vdd vss postdiv_flop

* chain run, div <= oe and a nonzero select and not pass
* minimum devices, as above
XBP1 xb1 oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 xb1 passb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP3 xb2 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP4 xb1 sel1 xb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP5 xb gck xb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN1 xb oe nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN2 nb1 passb nb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN3 nb2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN4 nb2 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xgb gck xb divb vdd vss postdiv_flop
* 15 um to the chain holds
Cwdivb divb vss 1.5f

* output gate, dclk = clk and pass, or r
* No div term is needed because the held chain leaves r low within two clk cycles of div falling.
* 2x: drives the clk pair of the output gate
XCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 4x on the clk pull-up: evens the divide-by-1 duty against the series pfets
XOP1 o1 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XOP2 dclk passb o1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
* 2x: drives the first buffer stage
XOP3 dclk rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XON1 dclk clkb o2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XON2 dclk passb o2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 4x: rb is high through divide by 1 and sits in series with the clkb device
XON3 o2 rb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* clock input and output routing, 10 um each
Cwclk clk vss 1f
Cwdclk dclk vss 1f
.ends
