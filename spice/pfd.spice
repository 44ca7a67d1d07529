* OPHID phase-frequency detector

.subckt pfd ref fb clr hold_up hold_dn up upb dn dnb vdd vss

* ref half: precharge, evaluate, keeper
* clear in the precharge stack: no fight with the clear pull-down
XMu0 cu clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset in the stack, 1 um like the rest of it
XMu1 nu rst cu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ref low precharges xu, 1 um: done well inside half a period
XMu2 xu ref nu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pull-down, 1.5 um: sets the xu fall in the reset loop
* Wider than the stacked pfet, so leakage holds a floating-low xu low. Keep the loop
* no faster: with 2 um here and 2.5 um on the yu pull-up, the late side's pulse at
* 1 ns of skew did not form at ss_hot.
XMu3 xu rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* clear pull-down, minimum: static
XMu3c xu clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.5 um: pulls yu up quickly to end the pulse
XMu4 yu xu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* ref device next to yu, 1 um: fast falling yu on the ref edge
XMu5 yu ref su vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xu device at the bottom, 1 um like its partner
XMu6 su xu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1 um inverter to au: drives the output stages and the keeper
XMu7 au yu vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu8 au yu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak keeper, 0.42/0.5: holds yu high while ref idles and loses to the stack
* A low yu needs no keeper because nfet leakage holds it low.
XMu9 yu au vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fb half: precharge, evaluate, keeper
* clear in the precharge stack: no fight with the clear pull-down
XMd0 cd clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset in the stack, 1 um like the rest of it
XMd1 nd rst cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fb low precharges xd, 1 um: done well inside half a period
XMd2 xd fb nd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pull-down, 1.5 um: sets the xd fall in the reset loop
* Wider than the stacked pfet, so leakage holds a floating-low xd low. Keep the loop
* no faster: with 2 um here and 2.5 um on the yd pull-up, the late side's pulse at
* 1 ns of skew did not form at ss_hot.
XMd3 xd rst vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* clear pull-down, minimum: static
XMd3c xd clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.5 um: pulls yd up quickly to end the pulse
XMd4 yd xd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* fb device next to yd, 1 um: fast falling yd on the fb edge
XMd5 yd fb sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xd device at the bottom, 1 um like its partner
XMd6 sd xd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/1 um inverter to ad: drives the output stages and the keeper
XMd7 ad yd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd8 ad yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak keeper, 0.42/0.5: holds yd high while fb idles and loses to the stack
* A low yd needs no keeper because nfet leakage holds it low.
XMd9 yd ad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset: nor of the two evaluate nodes
* Two pfet stacks in opposite order give yu and yd the same load and delay.
* 1.5 um each: the rising rst edge sets the reset delay
XMr1 sr1 yu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMr2 rst yd sr1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMr5 sr2 yd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMr6 rst yu sr2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* 0.5 um pull-downs: rst falls during the idle part of the cycle
XMr3 rst yu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMr4 rst yd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* up and upb outputs
* Two inverters make up, and a pass gate and one inverter make upb, so the edges line up.
* first stage u1 = not(hold_up or (au and not hold_dn))
* The 4/2 um series devices keep up within 3 ps of upb, which the pass gate tracks.
XMu11 u1a au vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu11h u1a hold_dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu11s u1 hold_up u1a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu12 u1 au u1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu12s u1b hold_dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu12h u1 hold_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 3/1.5 um: drives a pump switch, its balancing gate and 5 fF of t2d input
XMu13 up u1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMu14 up u1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* pass gate, 0.5/0.75 um: matches one inverter delay within 10 ps, open while either hold is high
XMu15 u2 holdb au vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMu16 u2 hold au vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* static hold drivers of u2, minimum: hold_up sets it, hold_dn alone clears it
XMu19 u2 hold_upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu20 u2 hold_dn u2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMu21 u2s hold_upb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 3/1.5 um: drives the other pump switch and its balancing gate
XMu17 upb u2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMu18 upb u2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* dn and dnb outputs
* Two inverters make dn, and a pass gate and one inverter make dnb, so the edges line up.
* first stage d1 = not(hold_dn or (ad and not hold_up)), sized like u1
XMd11 d1a ad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd11h d1a hold_upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd11s d1 hold_dn d1a vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd12 d1 ad d1b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd12s d1b hold_upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd12h d1 hold_dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* 3/1.5 um: drives a pump switch, its balancing gate and 5 fF of t2d input
XMd13 dn d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd14 dn d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* pass gate like the up side, open while either hold is high
XMd15 d2 holdb ad vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMd16 d2 hold ad vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* static hold drivers of d2, minimum: hold_dn sets it, hold_up alone clears it
XMd19 d2 hold_dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd20 d2 hold_up d2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMd21 d2s hold_dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 3/1.5 um: drives the other pump switch and its balancing gate
XMd17 dnb d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd18 dnb d2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* hold decode, minimum size: the holds are static
* Both holds high turns both outputs on.
XMh1 hold_upb hold_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh2 hold_upb hold_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh3 hold_dnb hold_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh4 hold_dnb hold_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh5 hs hold_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh6 holdb hold_dn hs vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMh7 holdb hold_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh8 holdb hold_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh9 hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh10 hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* balancing gates
* The pump switches are pfets on up and nfets on dn. Each output gets a 3 um gate
* of the other type, the size of the switch, so up and dn see the same load in either state.
XBu1 vss up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBu2 vss upb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBd1 vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBd2 vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads
* 5 um local nets
Cwxu xu vss 0.5f
Cwxd xd vss 0.5f
Cwyu yu vss 0.5f
Cwyd yd vss 0.5f
Cwau au vss 1f
Cwad ad vss 1f
Cwu1 u1 vss 0.5f
Cwu2 u2 vss 0.5f
Cwd1 d1 vss 0.5f
Cwd2 d2 vss 0.5f
* 10 um, hold decode to both halves
Cwhold hold vss 1f
Cwholdb holdb vss 1f
Cwhupb hold_upb vss 1f
Cwhdnb hold_dnb vss 1f
* 5 um, reset stack
Cwsr1 sr1 vss 0.5f
Cwsr2 sr2 vss 0.5f
* 20 um, rst spans both halves
Cwrst rst vss 2f
.ends pfd
