* OPHID tail current DAC

* static gates for the decoder and bit buffers
.subckt idac_inverter a y vdd vss
* minimum inverter, drives one switch pair
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum inverter, drives one switch pair
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends idac_inverter

.subckt idac_nand2 a b y vdd vss
* minimum gate, two parallel pull-ups
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* doubled for the two-high stack
XMna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends idac_nand2

.subckt idac_nor2 a b y vdd vss
* doubled for the two-high stack
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* minimum pull-downs
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends idac_nor2

.subckt idac_nand3 a b c y vdd vss
* minimum gate, three parallel pull-ups
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* tripled for the three-high stack
XMna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XMnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends idac_nand3

.subckt idac_nor3 a b c y vdd vss
* tripled for the three-high stack
XMpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* minimum pull-downs
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends idac_nor3

* units x 97.7 nA
* Every multiplied device also carries mult, because the kit's mismatch model
* otherwise gives all m copies one shared offset. The layout must draw them as
* separate units spread over the array for the same reason.
.subckt idac_cell on off out g vdd vss units=1
* long unit device, about 0.25 V overdrive keeps its gm per amp low
XMs c g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
* 2 MOhm unit degeneration, 0.2 V drop
XRs s vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=294 m={units} mult={units}
* Junction clamp to the n-well, reverse biased in operation. The xhigh_po
* resistance turns negative past about 2 kV, which gave the DC solver a second
* solution with s near 1e9 V. The clamp removes that solution.
XMk s s s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* steers the unit into the tail
XMon out on c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
* dumps the unit to vdd when off
XMoff vdd off c vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={units} mult={units}
.ends idac_cell

.subckt idac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 ib_dac idac vdd vss

* bias receiver, 10 uA
* diode for the 10 uA from the bias block
XMr ib_dac ib_dac rr vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 kOhm degeneration, 0.2 V drop, 1.41 um wide: about 1% matching where a 0.35 um strip gave 4.6%
XRr rr vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=14.3
* 10x copy sinks 100 uA from the pMOS diode
XMr2 pd ib_dac rr2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 kOhm degeneration, 0.2 V drop
XRr2 rr2 vss vss sky130_fd_pr__res_high_po w=1 l=6
* pMOS diode, 20 units of 5 uA
XMpd pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 100 uA into the DAC reference
XMpr gr pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=20 mult=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference diode at 100 uA, 966 units trims out the gain loss of the output drain voltage
XRef vdd vss gr gr vdd vss idac_cell units=966

* filter the unit gate line
* 2 MOhm with 10 pF puts the corner near 8 kHz
XRf gr g vss sky130_fd_pr__res_xhigh_po w=0.35 l=294
* 10 pF filter capacitor
XCf g vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* start-up bypass of the filter resistor
* RC settling from 0 V takes over 100 us with the unit gate capacitance, far
* beyond the 2 us the sequencer allows. A timer closes a switch across XRf for
* about 1.4 us after ib_dac appears, then opens it for good.
* bias-present detector, weak pull-up keeps its static current near 1 uA
XMdp bb ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bias-present detector pull-down
XMdn bb ib_dac vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timer charge current, a quarter of a 5 uA unit
XMtc tm pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* discharges the timer while the bias is off
XMtr tm bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* timer capacitor, 2 pF
XCt tm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XIt1 tm sn vdd vss idac_inverter
XIt2 sn sp vdd vss idac_inverter
* bypass switch, about 1 kOhm when closed
XMbn gr sn g vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* bypass switch, pMOS half
XMbp gr sp g vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* buffer the binary bits
XIb0 dac0 nb0 vdd vss idac_inverter
XIp0 nb0 pb0 vdd vss idac_inverter
XIb1 dac1 nb1 vdd vss idac_inverter
XIp1 nb1 pb1 vdd vss idac_inverter
XIb2 dac2 nb2 vdd vss idac_inverter
XIp2 nb2 pb2 vdd vss idac_inverter
XIb3 dac3 nb3 vdd vss idac_inverter
XIp3 nb3 pb3 vdd vss idac_inverter
XIb4 dac4 nb4 vdd vss idac_inverter
XIp4 nb4 pb4 vdd vss idac_inverter
XIb5 dac5 nb5 vdd vss idac_inverter
XIp5 nb5 pb5 vdd vss idac_inverter
XIb6 dac6 nb6 vdd vss idac_inverter
XIp6 nb6 pb6 vdd vss idac_inverter
XIb7 dac7 nb7 vdd vss idac_inverter
XIp7 nb7 pb7 vdd vss idac_inverter

* decode the three top bits to a thermometer
XDn21 dac10 dac9 n21 vdd vss idac_nor2
XDa21 dac10 dac9 a21 vdd vss idac_nand2
XDn3 dac10 dac9 dac8 n3 vdd vss idac_nor3
XDa3 dac10 dac9 dac8 a3 vdd vss idac_nand3
XDa10 dac9 dac8 a10 vdd vss idac_nand2
XDo10 dac9 dac8 o10 vdd vss idac_nor2
XDb10 a10 and10 vdd vss idac_inverter
XDc10 o10 or10 vdd vss idac_inverter
* segment enables, low side first
XDt1 n3 t1 vdd vss idac_inverter
XDt2 n21 t2 vdd vss idac_inverter
XDb3 dac10 and10 tb3 vdd vss idac_nor2
XDt3 tb3 t3 vdd vss idac_inverter
XDb4 dac10 tb4 vdd vss idac_inverter
XDt4 tb4 t4 vdd vss idac_inverter
XDb5 dac10 or10 tb5 vdd vss idac_nand2
XDt5 tb5 t5 vdd vss idac_inverter
XDt6 a21 t6 vdd vss idac_inverter
XDt7 a3 t7 vdd vss idac_inverter

* binary cells
XCb0 pb0 nb0 idac g vdd vss idac_cell units=1
XCb1 pb1 nb1 idac g vdd vss idac_cell units=2
XCb2 pb2 nb2 idac g vdd vss idac_cell units=4
XCb3 pb3 nb3 idac g vdd vss idac_cell units=8
XCb4 pb4 nb4 idac g vdd vss idac_cell units=16
XCb5 pb5 nb5 idac g vdd vss idac_cell units=32
XCb6 pb6 nb6 idac g vdd vss idac_cell units=64
XCb7 pb7 nb7 idac g vdd vss idac_cell units=128

* thermometer segments, 256 units each
XCt1 t1 n3 idac g vdd vss idac_cell units=256
XCt2 t2 n21 idac g vdd vss idac_cell units=256
XCt3 t3 tb3 idac g vdd vss idac_cell units=256
XCt4 t4 tb4 idac g vdd vss idac_cell units=256
XCt5 t5 tb5 idac g vdd vss idac_cell units=256
XCt6 t6 a21 idac g vdd vss idac_cell units=256
XCt7 t7 a3 idac g vdd vss idac_cell units=256

* wire loads
* gate line across the array, 300 um
Cwg g vss 30f
* output line across the array, 300 um
Cwo idac vss 30f
Cwpd pd vss 10f
Cwtm tm vss 5f
.ends idac
