* OPHID output buffer

.subckt outbuf dclk clk_out vdd vss

* first stage
* a quarter of the last stage, about 7 fF on the postdiv gate
XP1 mid dclk vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18
XN1 mid dclk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 5 um between the stages
Cwmid mid vss 0.5f

* output stage, two fingers per device
* 6 um of n keeps the 50 fF fall under 100 ps at ss_hot, p at 2.2x for an even rise
XP2A clk_out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
XP2B clk_out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78
XN2A clk_out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XN2B clk_out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 20 um to the clock tree root
Cwout clk_out vss 2f
.ends
