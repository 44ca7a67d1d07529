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

* slow inverter for the self-timed pulse chain
.subckt t2d_slow a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel gives about 100 ps a stage
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel gives about 100 ps a stage
.ends

* two-input nand
.subckt t2d_nand2 a b y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter
XMNA y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
XMNB mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the two-high stack
.ends

* three-input nand
.subckt t2d_nand3 a b c y vdd vss
XMPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter
XMPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter
XMPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up, same as inverter
XMNA y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the three-high stack
XMNB m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the three-high stack
XMNC m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x for the three-high stack
.ends

* two-input nor
.subckt t2d_nor2 a b y vdd vss
XMPA mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the two-high stack
XMPB y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x for the two-high stack
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down, minimum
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

* exclusive or from nor, nand and nor, symmetric in a and b
.subckt t2d_xor2 a b y vdd vss
Xnor a b nr vdd vss t2d_nor2
Xnand a b nd vdd vss t2d_nand2
Xand nd an vdd vss t2d_inv
Xout nr an y vdd vss t2d_nor2
.ends

* TSPC toggle stage with reset: q is the count bit, nx rises when q falls
* rst pulls the evaluate node low, which forces nx high and q low
.subckt t2d_tff ck rst q nx vdd vss
XMP1 s1 nx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ input pull-up, sized for 1.4 GHz
XMP2 x ck s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clocked pull-up in series with MP1
XMN1 x nx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ single pull-down, minimum
XMP3 s2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge, series with the reset pfet
XMPR y rst s2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ opens the precharge during reset
XMN2 y x s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack, sized for 1.4 GHz
XMN3 s3 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate stack, sized for 1.4 GHz
XMNR y rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset pull-down, beats nothing when precharge is open
XMP4 nx y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ output pull-up, drives the next stage
XMN4 nx ck s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stack, sized for 1.4 GHz
XMN5 s4 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output stack, sized for 1.4 GHz
Xq nx q vdd vss t2d_inv
Cwnx nx vss 1f $ 10 um to the next stage
.ends

* clock gate: en is latched while ck is low, gck = ck and latched en
.subckt t2d_icg ck en gck vdd vss
Xckb ck ckb vdd vss t2d_inv
XMNI s ckb en vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input transmission gate, minimum
XMPI s ck en vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input transmission gate, minimum
Xsb s sb vdd vss t2d_inv
Xsl sb sl vdd vss t2d_inv
XMNF s ck sl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback transmission gate, minimum
XMPF s ckb sl vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback transmission gate, minimum
Xg ck sl gb vdd vss t2d_nand2
Xo gb gck vdd vss t2d_invx
.ends

* output latch, transparent while e is high, r forces q low
.subckt t2d_olat d e eb r q vdd vss
XMNI s e d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input transmission gate, minimum
XMPI s eb d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input transmission gate, minimum
Xsb s sb vdd vss t2d_inv
Xq sb r q vdd vss t2d_nor2
XMNF s eb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback transmission gate, minimum
XMPF s e q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback transmission gate, minimum
.ends

.subckt t2d up dn clk ref n2 n3 n4 ratio0 ratio1 ratio2 ratio3 ratio4 cal clr ib_t2d cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd vss

* bias mirror
XMNB ib_t2d ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 10 uA input, long for matching
XMNBP pbias ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x: 10 uA into the discharge reference
XMNBT tail ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x: 40 uA tail keeps the first pole near 1 GHz
Cwnb ib_t2d vss 4f $ 40 um bias line

* start level, decoupled to vdd so that it follows the supply
XMPR vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt diode puts vref near 1.1 V, inside the pair's input range
XCR vref vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25 $ 1 pF absorbs the clear's charge sharing
Cwvref vref vss 3f $ 30 um

* trip level, 30 mV under the start level
* The offset makes errors under about 0.3 ns read 0 and cancels most of the comparator's delay in the count.
XRT vref vtrip vss sky130_fd_pr__res_high_po w=0.35 l=1 $ about 3 kohm at 10 uA
XMNBR vtrip ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1x: 10 uA through the offset resistor
XCT vtrip vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF filters the trip level

* integrating capacitor
XCI vc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF: 5 ns of I1 stays within 0.5 V
Cwvc vc vss 5f $ 50 um, switches and comparator
XMNCN vc clri vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clear switch, weak near 1.1 V, helps at low vc
XMPCN vc clrib vref vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clear switch, about 1 kohm, settles 200 fF well inside the pulse

* charge sink I1, steered to vdd when idle
XMNC ncs ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x: I1 = 20 uA
XMNCS vc chg ncs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on switch, small drop at 20 uA
XMNCD vdd chgb ncs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dump switch holds ncs near vc's level

* discharge sources I1*m/64, binary weighted
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 32 units carry 10 uA, one unit is I1/64
Cwpb pbias vss 3f $ 30 um
XMPU0 du0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 unit for ratio0
XMPS0 vc son0 du0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on switch, minimum
XMPX0 vss soff0 du0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump switch, minimum
Xson0 ratio0 dis son0 vdd vss t2d_nand2
Xsoff0 son0 soff0 vdd vss t2d_inv
XMPU1 du1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 units for ratio1
XMPS1 vc son1 du1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on switch, minimum
XMPX1 vss soff1 du1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump switch, minimum
Xson1 ratio1 dis son1 vdd vss t2d_nand2
Xsoff1 son1 soff1 vdd vss t2d_inv
XMPU2 du2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 units for ratio2
XMPS2 vc son2 du2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on switch, minimum
XMPX2 vss soff2 du2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump switch, minimum
Xson2 ratio2 dis son2 vdd vss t2d_nand2
Xsoff2 son2 soff2 vdd vss t2d_inv
XMPU3 du3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 units for ratio3
XMPS3 vc son3 du3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on switch, minimum
XMPX3 vss soff3 du3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump switch, minimum
Xson3 ratio3 dis son3 vdd vss t2d_nand2
Xsoff3 son3 soff3 vdd vss t2d_inv
XMPU4 du4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 units for ratio4
XMPS4 vc son4 du4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on switch, minimum
XMPX4 vss soff4 du4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump switch, minimum
Xson4 ratio4 dis son4 vdd vss t2d_nand2
Xsoff4 son4 soff4 vdd vss t2d_inv

* comparator: below is high while vc is under vtrip
XM1 o1 vc tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short pair, gain of about 10 at 20 uA a side
XM2 o2 vtrip tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to M1
XM3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load, small for speed
XM4 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to M3
XM5 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage, same Vsg as the load, so balance sits at zero input
XM6 o3 ib_t2d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x: 20 uA second-stage load, same as M5 at balance
Xbelowi o3 belowi vdd vss t2d_inv
Xbelow belowi below vdd vss t2d_inv
Xbelowb below belowb vdd vss t2d_inv

* charge phase: exactly one of up and dn high
Xchg up dn chg vdd vss t2d_xor2
Xchgb chg chgb vdd vss t2d_invx
Cwchg chg vss 3f $ 30 um
Xdis belowb chg dis vdd vss t2d_nor2

* arbiter and sign
Xarba up arbb arba vdd vss t2d_nand2
Xarbb dn arba arbb vdd vss t2d_nand2

* hold the first decision until the clear
* A dn pulse that starts before the close belongs to the next conversion and must not flip this sign.
Xupseen clri upseenb upseen vdd vss t2d_nor2
Xupseenb arba_n upseen upseenb vdd vss t2d_nor2
Xdnseen clri dnseenb dnseen vdd vss t2d_nor2
Xdnseenb arbb_n dnseen dnseenb vdd vss t2d_nor2
Xarban arba arba_n vdd vss t2d_inv
Xarbbn arbb arbb_n vdd vss t2d_inv
Xupset arba dnseen upset vdd vss t2d_nor2
Xdnset arbb upseen dnset vdd vss t2d_nor2
Xsq dnset clri sqb sq vdd vss t2d_nor3
Xsqb upset sq sqb vdd vss t2d_nor2

* armed after a charge phase, so that the settle after a clear is not counted
Xarm clri armb arm vdd vss t2d_nor2
Xarmb chg arm armb vdd vss t2d_nor2

* count enable and gated ring clock
Xcnten arm below chgb cntenb vdd vss t2d_nand3
Xcalb cal calb vdd vss t2d_inv
Xen calb cntenb en vdd vss t2d_nand2
Xicg clk en gck vdd vss t2d_icg
Cwgck gck vss 2f $ 20 um

* ten-bit ripple counter
Xbit0 gck rstc q0 nx0 vdd vss t2d_tff
Xbit1 nx0 rstc q1 nx1 vdd vss t2d_tff
Xbit2 nx1 rstc q2 nx2 vdd vss t2d_tff
Xbit3 nx2 rstc q3 nx3 vdd vss t2d_tff
Xbit4 nx3 rstc q4 nx4 vdd vss t2d_tff
Xbit5 nx4 rstc q5 nx5 vdd vss t2d_tff
Xbit6 nx5 rstc q6 nx6 vdd vss t2d_tff
Xbit7 nx6 rstc q7 nx7 vdd vss t2d_tff
Xbit8 nx7 rstc q8 nx8 vdd vss t2d_tff
Xbit9 nx8 rstc q9 nx9 vdd vss t2d_tff

* window counter, held in reset while ref is high, stops at n4..n2
Xmatchb match matchb vdd vss t2d_inv
Xwicg clk matchb wck vdd vss t2d_icg
Xwin0 wck ref w0 wx0 vdd vss t2d_tff
Xwin1 wx0 ref w1 wx1 vdd vss t2d_tff
Xwin2 wx1 ref w2 wx2 vdd vss t2d_tff
Xeq0 w0 n2 ne0 vdd vss t2d_xor2
Xeq1 w1 n3 ne1 vdd vss t2d_xor2
Xeq2 w2 n4 ne2 vdd vss t2d_xor2
Xmatch ne2 ne1 ne0 match vdd vss t2d_nor3

* self-timed latch pulse, then clear pulse
Xmsi match msi vdd vss t2d_inv
Xms msi ms vdd vss t2d_inv
Xmb ms mb vdd vss t2d_inv
Xdly1 ms dly1 vdd vss t2d_slow
Xdly2 dly1 dly2 vdd vss t2d_slow
Xdly3 dly2 dly3 vdd vss t2d_slow
Xdly4 dly3 dly4 vdd vss t2d_slow
Xdly5 dly4 dly5 vdd vss t2d_inv
Xdly6 dly5 dly6 vdd vss t2d_inv
Xdly7 dly6 dly7 vdd vss t2d_inv
Xdly8 dly7 dly8 vdd vss t2d_slow
Xdly9 dly8 dly9 vdd vss t2d_slow
Xdly10 dly9 dly10 vdd vss t2d_slow
Xdly11 dly10 dly11 vdd vss t2d_slow
Xdly12 dly11 dly12 vdd vss t2d_slow
Xlat mb dly4 latp vdd vss t2d_nor2
Xlatb latp latb vdd vss t2d_invx
Xlatc latb lat vdd vss t2d_invx
Cwlat lat vss 8f $ 80 um along the output latches
Cwlatb latb vss 8f $ 80 um along the output latches
Xclrp dly7 dly12 clrp vdd vss t2d_nor2

* clear of capacitor, arbiter and flags, and of the counter unless cal is high
Xclrib clrp clr clrib vdd vss t2d_nor2
Xclri clrib clri vdd vss t2d_invx
Cwclri clri vss 6f $ 60 um
Xclrpb clrp clrpb vdd vss t2d_inv
Xclrnc clrpb cal clrnc vdd vss t2d_nor2
Xrstcb clrnc clr rstcb vdd vss t2d_nor2
Xrstc rstcb rstc vdd vss t2d_invx
Cwrstc rstc vss 10f $ 100 um along the counter

* pending flag: a charge phase still on at the end of a clear began early, so its result is ovr too
Xpend chg clri clrib vss pend vdd vss t2d_olat

* overrange: not tripped, still charging or pending
Xovrb below chg pend ovrb vdd vss t2d_nor3
Xovrd ovrb ovrd vdd vss t2d_inv

* output latches
Xcnt0 q0 lat latb clr cnt0 vdd vss t2d_olat
Xcnt1 q1 lat latb clr cnt1 vdd vss t2d_olat
Xcnt2 q2 lat latb clr cnt2 vdd vss t2d_olat
Xcnt3 q3 lat latb clr cnt3 vdd vss t2d_olat
Xcnt4 q4 lat latb clr cnt4 vdd vss t2d_olat
Xcnt5 q5 lat latb clr cnt5 vdd vss t2d_olat
Xcnt6 q6 lat latb clr cnt6 vdd vss t2d_olat
Xcnt7 q7 lat latb clr cnt7 vdd vss t2d_olat
Xcnt8 q8 lat latb clr cnt8 vdd vss t2d_olat
Xcnt9 q9 lat latb clr cnt9 vdd vss t2d_olat
Xsign sq lat latb clr sign vdd vss t2d_olat
Xovr ovrd lat latb clr ovr vdd vss t2d_olat
.ends
