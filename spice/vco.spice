* OPHID ring oscillator

.subckt vco tail ifix band0 band1 band2 band3 band4 en clk vdd vss

* tail input
* lvt at 2x its minimum length, 30 um keeps tail at 0.81 to 1.19 V over the corners
XMT tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
* half of the tail diode: tuned share of the ring current
XMM ifix tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* starving bias
* The fixed share from ifix joins the tail mirror here.
* diode, one starver unit at 2x minimum length, 70 to 175 uA over the window
XMNB ifix ifix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1:1 copy into the pMOS bias
XMNP pbias ifix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pMOS diode, one starver unit
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 ad=1.45 as=1.45 pd=10.58 ps=10.58

* stage 1, stops the ring with en low
* 20 units against the diode's one
* The wiring of n1 to n3 sets the top band, so the ring runs 1.4 to 3.5 mA
* where 15 fF on each node costs only about a third of its speed.
XM1P vp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 20 units against the nMOS diode
XM1N vn1 ifix s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt pMOS: the regular one made the ring drift 49 percent over temperature
XM1A n1 n3 vp1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* nMOS half of the inverter, half the pMOS width
XM1B n1 n3 vn1 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* stop switch under the starver, 24 um: at 16 um it cost 2% of the top band
XM1S s1 en vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* holds n1 high when stopped, small to load n1 little
XM1H n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2
* pMOS starver as stage 1
XM2P vp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nMOS starver as stage 1
XM2N vn2 ifix s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* inverter pMOS as stage 1
XM2A n2 n1 vp2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* inverter nMOS as stage 1
XM2B n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* matches the stop switch, always on
XM2S s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* stage 3
* pMOS starver as stage 1
XM3P vp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nMOS starver as stage 1
XM3N vn3 ifix s3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
* inverter pMOS as stage 1
XM3A n3 n2 vp3 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* inverter nMOS as stage 1
XM3B n3 n2 vn3 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* matches the stop switch, always on
XM3S s3 vdd vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58

* band bank, node n1
* unit 2.4 um square MIM, about 13 fF, puts band 31 under 550 MHz at ff_cold
XB1C0 n1 b1s0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XB1C1 n1 b1s1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
XB1C2 n1 b1s2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
XB1C3 n1 b1s3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
XB1C4 n1 b1s4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=16
* 0.5 um per unit, Ron x C near 25 ps. A wider switch loads the off bank more
XB1S0 b1s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S1 b1s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S2 b1s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S3 b1s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S4 b1s4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off plate holders, node n1
* A long pMOS holds each off plate near vdd, so the switch's drain stays above
* vss through the ring's swing. It is weak enough that the plate floats at the
* ring's frequency and adds only its series junction load. The length sets how far
* the ring moves while the plates settle after a start: 1.7% at L = 4 um, 0.3% at 2 um
* and under 0.1% at 1.5 um, all within the first 100 ns.
XB1H0 b1s0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H1 b1s1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H2 b1s2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H3 b1s3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H4 b1s4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* band bank, node n2, as node n1
XB2C0 n2 b2s0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XB2C1 n2 b2s1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
XB2C2 n2 b2s2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
XB2C3 n2 b2s3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
XB2C4 n2 b2s4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=16
XB2S0 b2s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S1 b2s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S2 b2s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S3 b2s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S4 b2s4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off plate holders, node n2, as node n1
XB2H0 b2s0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H1 b2s1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H2 b2s2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H3 b2s3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H4 b2s4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* band bank, node n3, as node n1
XB3C0 n3 b3s0 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
XB3C1 n3 b3s1 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=2
XB3C2 n3 b3s2 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=4
XB3C3 n3 b3s3 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=8
XB3C4 n3 b3s4 sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 m=16
XB3S0 b3s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S1 b3s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S2 b3s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S3 b3s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S4 b3s4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off plate holders, node n3, as node n1
XB3H0 b3s0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H1 b3s1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H2 b3s2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H3 b3s3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H4 b3s4 band4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output restorer
* small first stage, loads n2 lightly
XR1P r1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1N r1 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives 30 fF with edges near 50 ps
XR2P clk r1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2N clk r1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* restorer dummies, balance the load of n2 on n1 and n3
XD1P d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P d3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3N d3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vco
