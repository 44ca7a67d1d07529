* OPHID output divider

* TSPC flop, qb = not d at the rising clk edge
* minimum devices: every flop here runs at 1.2 GHz or less into a few gates
.subckt postdiv_flop clk x qb vdd vss
XP1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 y x n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 qb clk n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4 n2 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* TSPC toggle flop, its first stage fed from its own output
* minimum devices, as the flop above
.subckt postdiv_toggle clk qb vdd vss
XP1 x1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xback clk x qb vdd vss postdiv_flop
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

* divide by 2, 4 and 8 as a ripple chain
* q2b and q3b are stage outputs, valid while their own clocks are high and held for at most two clk cycles
Xt1 clk q1b vdd vss postdiv_toggle
Xq1 q1b q1 vdd vss postdiv_inv
Xt2 q1 q2b vdd vss postdiv_toggle
Xt3 q2b q3b vdd vss postdiv_toggle
Cwq1 q1 vss 0.5f

* select the divided clock, 0 for divide by 1
Xs0 sel0 sel0b vdd vss postdiv_inv
Xs1 sel1 sel1b vdd vss postdiv_inv
Xlow0 vss low sel0b sel0 vdd vss postdiv_tg
Xlow1 q1 low sel0 sel0b vdd vss postdiv_tg
Xhigh0 q2b high sel0b sel0 vdd vss postdiv_tg
Xhigh1 q3b high sel0 sel0b vdd vss postdiv_tg
Xmux0 low pick sel1b sel1 vdd vss postdiv_tg
Xmux1 high pick sel1 sel1b vdd vss postdiv_tg

* retime the selected clock on clk
* Every edge of r then sits on a clk edge, so any select change gives whole clk cycles.
XRP1 xr1 pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP2 xr clk xr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRN1 xr pick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xr clk xr rb vdd vss postdiv_flop
Xrinv rb r vdd vss postdiv_inv

* gate clock, rises at a falling clk edge while r is low
* minimum: loads only the two gate flops
XGP1 g1n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGP2 gck r g1n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XGN1 gck clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XGN2 gck r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate for divide by 1: pass <= oe and sel 00
* minimum devices: d changes only with the register bits
XAP1 xa1 oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP2 xa1 sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP3 xa1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP4 xa gck xa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAN1 xa oe na1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAN2 na1 sel0b na2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAN3 na2 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xga gck xa passb vdd vss postdiv_flop

* gate for the retimed clock: divb <= oe and a nonzero select
* minimum devices, as above
XBP1 xb1 oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP2 xb2 sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP3 xb1 sel1 xb2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP4 xb gck xb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN1 xb oe nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN2 nb1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBN3 nb1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xgb gck xb divb vdd vss postdiv_flop

* output gate, dclk = clk and pass, or r and div
* The gate inputs change only while the path they gate is low, so no runt pulse can reach dclk.
* 2x: drives the clk pair of the output gate
XCP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 4x on the clk pull-up: evens the divide-by-1 duty against the series pfets
XOP1 o1 clkb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
XOP2 dclk passb o1 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
* 2x: drives the first buffer stage
XOP3 o2 rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XOP4 dclk divb o2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XON1 dclk clkb o3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XON2 dclk passb o3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XON3 o3 rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XON4 o3 divb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock input and output routing, 10 um each
Cwclk clk vss 1f
Cwdclk dclk vss 1f
.ends
