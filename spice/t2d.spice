* OPHID charge-pump time-to-digital converter

* inverter, minimum size for logic nets
.subckt t2d_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for balanced edges
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
.ends

* inverter for clocks and wide fan-out
.subckt t2d_invx a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 10 to 20 fF at ring speed
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
.ends

* two-input nand
.subckt t2d_nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
.ends

* two-input nor
.subckt t2d_nor2 a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the two-high stack
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the two-high stack
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
.ends

* two-input nor for clock and reset lines
.subckt t2d_nor2x a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two-high stack driving 10 to 20 fF
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two-high stack driving 10 to 20 fF
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down, same as invx
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down, same as invx
.ends

* three-input nor
.subckt t2d_nor3 a b c y vdd vss
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMPC y c m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
.ends

* four-input nor
.subckt t2d_nor4 a b c d y vdd vss
XMPA m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four-high stack, only its rise is slow
XMPB m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four-high stack, only its rise is slow
XMPC m3 c m2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four-high stack, only its rise is slow
XMPD y d m3 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ four-high stack, only its rise is slow
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down, fast fall
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down, fast fall
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down, fast fall
XMND y d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down, fast fall
.ends

* and-or-invert, y = not (a and b or c)
.subckt t2d_aoi21 a b c y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack with c
XMPB mid b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack with c
XMPC y c mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two-high stack with a or b
XMNA y a s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMNB s b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMNC y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down, minimum
.ends

* window match, y = not (a1 and b1 or a2 and b2 or a3 and b3)
.subckt t2d_aoi222 a1 b1 a2 b2 a3 b3 y vdd vss
XMP1A m1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMP1B m1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMP2A m2 a2 m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMP2B m2 b2 m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMP3A y a3 m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMP3B y b3 m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 3x for the three-high stack
XMN1A y a1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMN1B s1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMN2A y a2 s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMN2B s2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMN3A y a3 s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMN3B s3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
.ends

* clear gate, y = not (clr or m and (d or b and c and r))
.subckt t2d_clrgate clr m d b c r y vdd vss
XMPR p1 clr vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack driving 20 fF
XMPM y m p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ releases the clear when match falls
XMPD p2 d p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack driving 20 fF
XMPB y b p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack driving 20 fF
XMPC y c p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack driving 20 fF
XMPS y r p2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three-high stack driving 20 fF
XMNR y clr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ single pull-down
XMNM y m n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the pulse's two-high stack
XMND n1 d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the pulse's two-high stack
XMNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holding path, only keeps y low
XMNC n2 c n3 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holding path, only keeps y low
XMNS n3 r vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ holding path, only keeps y low
.ends

* transmission gate, on while g is high and gb low
.subckt t2d_tg a y g gb vdd vss
XMN y g a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one or two gates
XMP y gb a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one or two gates
.ends

* TSPC toggle on the falling edge of ck, q is the count bit, rstb low forces q low
* Hold ck low during a reset, because its high phase pulls y against the reset pfet.
.subckt t2d_bit ck rstb q vdd vss
XMN1 a q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stack, sized for 1.4 GHz
XMN2 x ck a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stack, sized for 1.4 GHz
XMP1 x q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input pull-up, only needs the low phase
XMN3 y ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ discharges y in the high phase
XMP2 b x vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack, sized for 1.4 GHz
XMP3 y ck b vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate stack, sized for 1.4 GHz
XMPR y rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset pull-up, meets only off devices
XMN4 q y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, drives the next stage and the port
XMP4 c ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stack, 2x n for the two-high stack
XMP5 q y c vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stack, 2x n for the two-high stack
Cwq q vss 2f $ 20 um to the next stage and the port
.ends

* TSPC toggle on the rising edge of ck, qb is the inverted count bit, rst high forces qb high
.subckt t2d_wbit ck rst qb vdd vss
XMP1 s1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pull-up, sized for 1.4 GHz
XMP2 x ck s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked pull-up in series with MP1
XMN1 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down, minimum
XMP3 s2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge, series with the reset pfet
XMPR y rst s2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ opens the precharge during reset
XMN2 y x s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack, sized for 1.4 GHz
XMN3 s3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack, sized for 1.4 GHz
XMNR y rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset pull-down, the precharge is open while rst is high
XMP4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up, drives the next stage
XMN4 qb ck s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stack, sized for 1.4 GHz
XMN5 s4 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stack, sized for 1.4 GHz
Cwqb qb vss 1f $ 10 um to the next stage
.ends

.subckt t2d up dn clk ref n2 n3 n4 ratio0 ratio1 ratio2 ratio3 ratio4 cal clr ib_t2d cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd vss

* mirror the 10 uA input
XMNB ib_t2d ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 10 uA input, long for matching
XMNBT tail ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x: 40 uA tail keeps the first pole near 1 GHz
Cwnb ib_t2d vss 4f $ 40 um bias line

* set the start level, decoupled to vdd so that it follows the supply
XMPR vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode puts vref near 1.1 V, inside the pair's input range
XCR vref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 1 pF holds vref while the clear trims vc
Cwvref vref vss 3f $ 30 um

* set the trip level 20 mV under the start level
XRT vref vtrip vss sky130_fd_pr__res_high_po w=0.35 l=1 $ about 2 kohm with its heads, 20 mV at 10 uA
XMNBR vtrip ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x: 10 uA through the offset resistor
XCT vtrip vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF filters the trip level

* integrate on 200 fF, cleared to the start level
XCI vc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: 5 ns of I1 stays within 0.5 V
Cwvc vc vss 5f $ 50 um, switches and comparator
XMNCN vc clri vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear switch, weak near 1.1 V, its injection offsets the pfets'
XMPCN vc clrib vref vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clear switch, about 1 kohm, settles 200 fF well inside the pulse

* pull vc up from a replica of the start-level diode during the clear
* The replica supplies the charge after an overrange, so the clear does not drag vref down.
XMPRR vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as MPR, settles vc near vref
XMPRS vc clrib vrep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica switch, strong enough for 200 fF in 0.5 ns

* sink I1 while charging, steered to vdd otherwise
* I1 and the discharge legs use the same long unit, so that their ratio is exact.
XMNC ncs ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units of about 1.25 uA: I1 = 20 uA
XMNCS vc chg ncs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on switch, small drop at 20 uA
XMNCD vdd chgb ncs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, holds ncs near the level of vc

* select m units into the discharge diode
XMNL0 l0 ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit for ratio0
XMNS0 pbias ratio0 l0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ select switch, static, small drop
XMNL1 l1 ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 units for ratio1
XMNS1 pbias ratio1 l1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ select switch, static, small drop
XMNL2 l2 ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units for ratio2
XMNS2 pbias ratio2 l2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ select switch, static, small drop
XMNL3 l3 ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 8 units for ratio3
XMNS3 pbias ratio3 l3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ select switch, static, small drop
XMNL4 l4 ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units for ratio4
XMNS4 pbias ratio4 l4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ select switch, static, small drop
Cwl l4 vss 3f $ 30 um along the legs

* source a quarter of the selected current, I1*m/64, while discharging
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, saturated up to 39 uA
Cwpb pbias vss 3f $ 30 um
XMPO dsum pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 unit, stays saturated with vc up to vref
XMPS vc disb dsum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on switch, small drop at 10 uA
XMPX vss dis dsum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch, holds dsum a threshold above ground

* compare vc with the trip level, below is high under it
XM1 o1 vc tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short pair, gain of about 10 at 20 uA a side
XM2 o2 vtrip tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to M1
XM3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, small for speed
XM4 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to M3
XM5 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, same Vsg as the load, so balance sits at zero input
XM6 o3 ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x: 20 uA second-stage load, same as M5 at balance
Xbelowb o3 belowb vdd vss t2d_inv
Xbelow belowb below vdd vss t2d_inv

* detect the charge phase, exactly one of up and dn high
Xupb up upb vdd vss t2d_inv
Xdnb dn dnb vdd vss t2d_inv
Xeqh dn chgb up upb vdd vss t2d_tg
Xeql dnb chgb upb up vdd vss t2d_tg
Xchg chgb chg vdd vss t2d_invx
Cwchg chg vss 3f $ 30 um

* discharge and count while below, after the charge phase and outside the hold
Xdis belowb chg match rstp dis vdd vss t2d_nor4
Xdisb dis disb vdd vss t2d_inv
Xclrb clr clrb vdd vss t2d_inv
Xenb cal clrb dis enb vdd vss t2d_aoi21

* gate the ring clock into the counter, enb latched while clk is low
Xckb clk ckb vdd vss t2d_invx
Xenl enb enl ckb clk vdd vss t2d_tg
Xgck ckb enl gck vdd vss t2d_nor2x
Cwgck gck vss 2f $ 20 um

* count ring cycles in a ten-bit ripple counter
Xbit0 gck rstb cnt0 vdd vss t2d_bit
Xbit1 cnt0 rstb cnt1 vdd vss t2d_bit
Xbit2 cnt1 rstb cnt2 vdd vss t2d_bit
Xbit3 cnt2 rstb cnt3 vdd vss t2d_bit
Xbit4 cnt3 rstb cnt4 vdd vss t2d_bit
Xbit5 cnt4 rstb cnt5 vdd vss t2d_bit
Xbit6 cnt5 rstb cnt6 vdd vss t2d_bit
Xbit7 cnt6 rstb cnt7 vdd vss t2d_bit
Xbit8 cnt7 rstb cnt8 vdd vss t2d_bit
Xbit9 cnt8 rstb cnt9 vdd vss t2d_bit

* delay ref twice through RC sections
* The first delay sets how long the result outlives the rising edge of ref, so keep it above 1 ns at ff_cold.
XRD1 ref rd1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ about 30 kohm
XCD1 rd1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 75 fF: 1.4 ns
Xdrefb rd1 drefb vdd vss t2d_inv
XRD2 drefb rd2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2 $ about 15 kohm
XCD2 rd2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF: 0.5 ns
Xdref2 rd2 dref2 vdd vss t2d_inv

* clear the counter between the two delays, unless cal was high at the last clear
Xrstp drefb dref2 calq rstp vdd vss t2d_nor3
Xrstb clr rstp rstb vdd vss t2d_nor2x
Cwrstb rstb vss 10f $ 100 um along the counter

* count the window from the falling edge of ref, held in reset from the first delay to that edge
Xrefb ref refb vdd vss t2d_inv
Xwrst refb drefb wrst vdd vss t2d_nor2
Xwck ckb match wck vdd vss t2d_nor2
Xwin0 wck wrst wb0 vdd vss t2d_wbit
Xwin1 wb0 wrst wb1 vdd vss t2d_wbit
Xwin2 wb1 wrst wb2 vdd vss t2d_wbit

* close the window at n4..n2 counts
* The first count that holds every set bit of n4..n2 equals it, so no bit needs an exact compare.
Xmatch n2 wb0 n3 wb1 n4 wb2 match vdd vss t2d_aoi222
Xmatchb match matchb vdd vss t2d_inv
Cwmatch match vss 4f $ 40 um

* clear the capacitor and the sign flag for about 0.9 ns after the close
* After an overrange the pulse alone leaves vc up to 80 mV low at ff_cold, so the clear then holds until the comparator sees vc above the trip level.
* A charge phase or the rising edge of ref ends that hold, so that no charge of the next conversion is lost.
XRD3 match rd3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=4 $ about 30 kohm
XCD3 rd3 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 35 fF: 0.7 ns
Xmdelb rd3 mdelb vdd vss t2d_inv
Xclrib clr match mdelb below chgb refb clrib vdd vss t2d_clrgate
Xclri clrib clri vdd vss t2d_invx
Cwclri clri vss 6f $ 60 um
Cwclrib clrib vss 6f $ 60 um

* sample chg and cal at the end of each clear
* A charge phase still on then began before its window opened, so the next result is marked ovr as well.
Xpend chg pend clri clrib vdd vss t2d_tg
Xcalq cal calq clri clrib vdd vss t2d_tg

* arbitrate the first rising edge of up and dn
Xarba up arbb arba vdd vss t2d_nand2
Xarbb dn arba arbb vdd vss t2d_nand2
* dummy load on arbb, the twin of the upseen gate on arba
* Without it arba fell later, and up had to lead dn by 12 to 18 ps to win at ss_hot.
Xarbd arbb clrib arbdum vdd vss t2d_nand2

* hold an up decision until the clear
* Only a dn pulse can start before the close, so the flag never takes the next conversion's sign.
Xupseen arba upseenb upseen vdd vss t2d_nand2
Xupseenb upseen clrib upseenb vdd vss t2d_nand2

* flag a result that is not tripped, still charging or pending
Xovrb below chg pend ovrb vdd vss t2d_nor3

* hold sign and ovr from the close until match falls
Xsl upseenb sl matchb match vdd vss t2d_tg
Xsign sl sign vdd vss t2d_inv
Xol ovrb ol matchb match vdd vss t2d_tg
Xovr ol ovr vdd vss t2d_inv
.ends
