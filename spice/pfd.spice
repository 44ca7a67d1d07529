* OPHID phase-frequency detector

.subckt pfd ref fb clr hold_up hold_dn up upb dn dnb vdd vss

* ref half: precharge, evaluate, keeper
* clear in the precharge stack: no fight with the clear pull-down
XMu0 cu clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset in the stack, 1 um like the rest of it
XMu1 xnu rstf cu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ref low precharges xu, 1 um: done well inside half a period
XMu2 xu ref xnu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pull-down, 1.5 um: wider than the stacked pfet, so leakage holds a floating-low xu low
XMu3 xu rstf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* clear pull-down, minimum: static
XMu3c xu clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.5 um: returns yu high soon after the reset
XMu4 yu xu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* ref device next to yu, 2 um: yu falls fast into the reset gate and the first output gate
XMu5 yu ref su vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xu device at the bottom, 2 um like its partner
XMu6 su xu vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5 um inverter to au: drives only the keeper
XMu7 au yu vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMu8 au yu vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* weak keeper, 0.42/0.5: holds yu high while ref idles and loses to the stack
* A low yu needs no keeper because nfet leakage holds it low.
XMu9 yu au vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* fb half: precharge, evaluate, keeper
* clear in the precharge stack: no fight with the clear pull-down
XMd0 cd clr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset in the stack, 1 um like the rest of it
XMd1 xnd rstf cd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fb low precharges xd, 1 um: done well inside half a period
XMd2 xd fb xnd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pull-down, 1.5 um: wider than the stacked pfet, so leakage holds a floating-low xd low
XMd3 xd rstf vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* clear pull-down, minimum: static
XMd3c xd clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.5 um: returns yd high soon after the reset
XMd4 yd xd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* fb device next to yd, 2 um: yd falls fast into the reset gate and the first output gate
XMd5 yd fb sd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xd device at the bottom, 2 um like its partner
XMd6 sd xd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1/0.5 um inverter to ad: drives only the keeper
XMd7 ad yd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd8 ad yd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* weak keeper, 0.42/0.5: holds yd high while fb idles and loses to the stack
* A low yd needs no keeper because nfet leakage holds it low.
XMd9 yd ad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reset: nor of the two evaluate nodes
* Two pfet stacks in opposite order give yu and yd the same load and delay.
* 3 um each: the rising rst edge starts the delayed reset
XMr1 sr1 yu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMr2 rst yd sr1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMr5 sr2 yd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMr6 rst yu sr2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1 um pull-downs: rst falls during the idle part of the cycle
XMr3 rst yu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4 rst yd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* delayed reset
* rstu and rstd end the output pulses through the first output gates, and rstf resets
* both flip-flops from the same edge, so both sides end together whatever the late side's
* stages had reached. A high hold_dn holds rstu high and a high hold_up holds rstd high.
* 6/3 um: drives the three gates below, about 25 fF
XMc1p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMc1n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* rstu = not(rstb and not hold_dn), 6 um pull-up: its rising edge ends the up pulse
* The 2 um series pull-down only returns rstu low in the idle part of the cycle.
XMc2p rstu rstb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMc2h rstu hold_dnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc2n rstu rstb c2a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc2s c2a hold_dnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rstd, the same gate with hold_up
XMc3p rstd rstb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMc3h rstd hold_upb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMc3n rstd rstb c3a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc3s c3a hold_upb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/1 um: rstf drives the four reset devices of the flip-flops
XMc4p rstf rstb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc4n rstf rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up side outputs
* pu = hold_up or not(yu or rstu). upb = not pu drives the switch into vprop and
* up = not upb the dump switch.
* 6 um pfets: pu must reach vdd on the late side before rstu arrives
XMu11 u11a rstu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMu12 pu yu u11a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* hold pull-up, 1 um: it also charges u11b through XMu16, and at 0.42 um the held up
* took 1.06 ns to reach 90% at ss and -40 C
XMu13 pu hold_upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um rstu device over the 4 um hold device: the falling end of pu
XMu14 pu rstu u11b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMu15 u11b hold_upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 um: yu rises only after rstu has ended the pulse
XMu16 pu yu u11b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6/3 um: drives the vprop switch, its balancing gate and the up inverter, about 30 fF
XMu21 upb pu vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMu22 upb pu vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 8/4 um: drives the dump switch, its balancing gate and the t2d input
XMu31 up upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMu32 up upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dn side outputs
* pd is the same gate as pu. dnx = not pd is loaded like upb, dn = not dnx drives the switch
* out of vprop and dnb = not dn the dump switch. The dn switch's window is one stage later
* than the up switch's, with the same length.
XMd11 d11a rstd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd12 pd yd d11a vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 1 um like XMu13, for the same set time
XMd13 pd hold_dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMd14 pd rstd d11b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd15 d11b hold_dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMd16 pd yd d11b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 6/3 um like upb
XMd21 dnx pd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd22 dnx pd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 8/4 um: drives the vprop switch, its balancing gate, the dnb inverter and the t2d input
XMd31 dn dnx vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMd32 dn dnx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6/3 um: drives the dump switch and its balancing gate
XMd33 dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMd34 dnb dn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* upb's switch and balancing gate, so that dnx carries the load of upb
XBx1 vdd dnx vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBx2 vss dnx vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hold decode, minimum size: the holds are static
XMh1 hold_upb hold_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh2 hold_upb hold_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh3 hold_dnb hold_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMh4 hold_dnb hold_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* balancing gates
* The pump switches are 6 um pfets on up and upb and 3 um nfets on dn and dnb. Each output
* also carries a gate of the other type at the other side's switch size, so up and dn,
* and upb and dnb, see the same load in either state.
XBu1 vss up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBu2 vss upb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBd1 vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBd2 vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dnb inverter's gates on up: without them up rose 14 ps before dn at zero skew
* (ss_hot), which moved the converter's sign 14 ps off zero
XBu3 vss up vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBu4 vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire loads
* 5 um local nets
Cwxu xu vss 0.5f
Cwxd xd vss 0.5f
Cwyu yu vss 0.5f
Cwyd yd vss 0.5f
Cwau au vss 1f
Cwad ad vss 1f
Cwpu pu vss 0.5f
Cwpd pd vss 0.5f
Cwdnx dnx vss 0.5f
* 10 um, hold decode to both halves
Cwhupb hold_upb vss 1f
Cwhdnb hold_dnb vss 1f
* 5 um, reset stack
Cwsr1 sr1 vss 0.5f
Cwsr2 sr2 vss 0.5f
* 5 um, series nodes of the evaluate stacks and the output gates
Cwsu su vss 0.5f
Cwsd sd vss 0.5f
Cwu11a u11a vss 0.5f
Cwu11b u11b vss 0.5f
Cwd11a d11a vss 0.5f
Cwd11b d11b vss 0.5f
Cwc2a c2a vss 0.5f
Cwc3a c3a vss 0.5f
* 20 um each, the reset chain spans both halves
Cwrst rst vss 2f
Cwrstb rstb vss 2f
Cwrstf rstf vss 2f
.ends pfd
