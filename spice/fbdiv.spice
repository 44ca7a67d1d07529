* OPHID feedback divider

* TSPC back half (n-latch and output stage), qb = not d at the rising clk edge
* 0.42 um devices: every cell after the first runs at 700 MHz or less
.subckt fbdiv_back clk x qb vdd vss
XP1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 y x n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 qb clk n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN4 n2 y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* TSPC back half for the 1.4 GHz first cell and the retiming flop
* 0.84 um devices: the 1.4 GHz loop at ss_hot
.subckt fbdiv_backfast clk x qb vdd vss
XP1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1 y x n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN2 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XP2 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN3 qb clk n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN4 n2 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends

* static inverter, p twice n: drives two or three flop inputs
.subckt fbdiv_inv a y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* A flop of a 2/3 cell: a <= not a and not (m and p), qb = not a
* 0.42 um devices, slow cells; the sync pfet holds qb high while the input clock is stopped
.subckt fbdiv_aflop clk ab mb pb syncb qb vdd vss
XP1 x1 ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 x2 mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 x1 pb x2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP4 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 x ab n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN3 n1 pb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xback clk x qb vdd vss fbdiv_back
XPR qb syncb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* M flop of a 2/3 cell: m <= a and mod, qb = not m
* 0.42 um devices, slow cells; the sync nfet sets m while the input clock is stopped
.subckt fbdiv_mflop clk a mod sync qb vdd vss
XP1 x1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 x1 mod vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP3 x clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 x a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 n1 mod vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xback clk x qb vdd vss fbdiv_back
XNR qb sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends

* one 2/3 cell after the first: fo = a, modout = m
.subckt fbdiv_cell fin modin pb sync syncb fo modout vdd vss
Xa fin ab mb pb syncb ab vdd vss fbdiv_aflop
Xm fin fo modin sync mb vdd vss fbdiv_mflop
Xfo ab fo vdd vss fbdiv_inv
Xmod mb modout vdd vss fbdiv_inv
.ends

.subckt fbdiv clk n0 n1 n2 n3 n4 sync fb vdd vss

* invert controls
Xp0 n0 pb0 vdd vss fbdiv_inv
Xp1 n1 pb1 vdd vss fbdiv_inv
Xp2 n2 pb2 vdd vss fbdiv_inv
Xp3 n3 pb3 vdd vss fbdiv_inv

* retime sync on clk
* sync comes from the reference domain, and the first cell must leave reset on one clk edge.
* The later cells take the retimed copy too, so sync itself loads one gate pair.
* minimum devices: sync is quasi-static
XSRP1 xs1 sync vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSRP2 xs clk xs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSRN1 xs sync vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSR clk xs syncrb vdd vss fbdiv_back
Xsyncr syncrb syncr vdd vss fbdiv_inv
* 15 um each to the later cells
Cwsyncr syncr vss 1.5f
Cwsyncrb syncrb vss 1.5f

* first 2/3 cell, A flop: a0 <= not a0 and not (m0 and n0) and not syncr
* 0.84 um devices for 1.4 GHz at ss_hot, 1.26 um in the three-high nfet stack
XA0P1 xa1 ab0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA0P2 xa2 mb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA0P3 xa1 pb0 xa2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA0P4 xa1 syncrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XA0P5 xa clk xa1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XA0N1 xa syncrb na1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA0N2 na1 ab0 na2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA0N3 na2 mb0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA0N4 na2 pb0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XA0 clk xa ab0 vdd vss fbdiv_backfast

* first cell output, clocks the second cell
* 2x: drives six clock gates of the second cell and the M0 flop
XFOP fo0 ab0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XFON fo0 ab0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 6 um of routing to the second cell
Cwfo0 fo0 vss 0.6f

* first cell, M flop: m0 <= a0 and m1, or syncr
* 0.84 um devices: m1 arrives two flop delays after the clk edge
XM0P1 xm1 fo0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM0P2 xm1 mod1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM0P3 xm2 syncr xm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM0P4 xm clk xm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM0N1 xm fo0 nm1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XM0N2 nm1 mod1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum: sync is quasi-static
XM0N3 xm syncr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM0 clk xm mb0 vdd vss fbdiv_backfast

* second and third cells
Xc1 fo0 mod2 pb1 syncr syncrb fo1 mod1 vdd vss fbdiv_cell
Xc2 fo1 mod2in pb2 syncr syncrb fo2 mod2 vdd vss fbdiv_cell
* 10 um of routing back to the first cell
Cwmod1 mod1 vss 1f
Cwfo1 fo1 vss 0.5f
Cwfo2 fo2 vss 0.5f
Cwmod2 mod2 vss 0.5f

* fourth cell, its modulus input tied high
* 0.42 um devices, as the slow cells
Xa3 fo2 ab3 mb3 pb3 syncrb ab3 vdd vss fbdiv_aflop
Xfo3 ab3 fo3 vdd vss fbdiv_inv
XM3P1 xm31 fo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3P2 xm3 fo2 xm31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3N1 xm3 fo3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xm3 fo2 xm3 mb3 vdd vss fbdiv_back
XM3NR mb3 syncr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cwmb3 mb3 vss 0.5f

* third cell modulus, m3 or n4 low
* n4 low (N below 16) ends the chain at the third cell
* minimum n, p at 2x: 175 MHz or less
XE1P1 mod2in mb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE1P2 mod2in n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XE1N1 mod2in mb3 e1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XE1N2 e1 n4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* retime fb on the ring clock
XRP1 xr1 mod1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRP2 xr clk xr1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRN1 xr mod1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR clk xr fbb vdd vss fbdiv_backfast
* 2x: 5 fF PFD input and its routing
XFBP fb fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XFBN fb fbb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* clock input routing, 10 um
Cwclk clk vss 1f
.ends
