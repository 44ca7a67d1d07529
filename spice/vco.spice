* OPHID ring oscillator

.subckt vco tail band0 band1 band2 band3 band4 en clk vdd vss

* tail input
* lvt at 2x its minimum length, 30 um keeps tail at 0.81 to 1.19 V over the corners
XMT tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
* half of the tail diode: tuned share of the ring current
XMM bias tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 32 kOhm: fixed 30 uA share that sets f(275 uA)/f(75 uA) near 1.5
XRF vdd bias vss sky130_fd_pr__res_high_po w=1 l=90

* starving bias
* diode, 120 uA at mid tail, 2x minimum length
XMNB bias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 1:1 copy into the pMOS bias
XMNP pbias bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* pMOS diode, a sixth of each pMOS starver
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bias wires, about 40 um each and 30 um for tail
Cwbias bias vss 4f
Cwpbias pbias vss 4f
Cwtail tail vss 3f

* stage 1, stops the ring with en low
* 6x the bias diodes, 0.7 mA at mid tail. Short lvt keeps vp small, see the notes
XM1P vp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 6x the nMOS diode
XM1N vn1 bias s1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt pMOS: the regular one made the ring drift 49 percent over temperature
XM1A n1 n3 vp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nMOS half of the inverter, twice the starver drive
XM1B n1 n3 vn1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stop switch under the starver, wide to degenerate it little
XM1S s1 en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* holds n1 high when stopped, small to load n1 little
XM1H n1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* stage 2
* pMOS starver as stage 1
XM2P vp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nMOS starver as stage 1
XM2N vn2 bias s2 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* inverter pMOS as stage 1
XM2A n2 n1 vp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* inverter nMOS as stage 1
XM2B n2 n1 vn2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches the stop switch, always on
XM2S s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* stage 3
* pMOS starver as stage 1
XM3P vp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* nMOS starver as stage 1
XM3N vn3 bias s3 vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
* inverter pMOS as stage 1
XM3A n3 n2 vp3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* inverter nMOS as stage 1
XM3B n3 n2 vn3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches the stop switch, always on
XM3S s3 vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ring node wires, about 30 um each
Cwn1 n1 vss 3f
Cwn2 n2 vss 3f
Cwn3 n3 vss 3f

* band bank, node n1
* unit 1.4 um square MIM, about 6 fF. Smaller units give steps under 15 percent
XB1C0 n1 b1s0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XB1C1 n1 b1s1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=2
XB1C2 n1 b1s2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=4
XB1C3 n1 b1s3 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=8
XB1C4 n1 b1s4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=16
* 0.5 um per unit: Ron x C near 10 ps, a tenth of the top band stage delay
XB1S0 b1s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S1 b1s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S2 b1s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S3 b1s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1S4 b1s4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off plate holders, node n1
* Ties each off plate to n1, so the plate follows n1 inside the rails and the
* switch drain never conducts. A floating plate was pumped by that junction and
* the ring crept for microseconds after a start. Held at vdd instead, the plate
* clamped n1's swing, see the notes. Minimum size, it only restores charge
XB1H0 n1 band0 b1s0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H1 n1 band1 b1s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H2 n1 band2 b1s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H3 n1 band3 b1s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB1H4 n1 band4 b1s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* band bank, node n2, as node n1
XB2C0 n2 b2s0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XB2C1 n2 b2s1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=2
XB2C2 n2 b2s2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=4
XB2C3 n2 b2s3 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=8
XB2C4 n2 b2s4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=16
XB2S0 b2s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S1 b2s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S2 b2s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S3 b2s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2S4 b2s4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off plate holders, node n2, as node n1
XB2H0 n2 band0 b2s0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H1 n2 band1 b2s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H2 n2 band2 b2s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H3 n2 band3 b2s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB2H4 n2 band4 b2s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* band bank, node n3, as node n1
XB3C0 n3 b3s0 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4
XB3C1 n3 b3s1 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=2
XB3C2 n3 b3s2 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=4
XB3C3 n3 b3s3 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=8
XB3C4 n3 b3s4 sky130_fd_pr__cap_mim_m3_1 w=1.4 l=1.4 m=16
XB3S0 b3s0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S1 b3s1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S2 b3s2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S3 b3s3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3S4 b3s4 band4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=16 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off plate holders, node n3, as node n1
XB3H0 n3 band0 b3s0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H1 n3 band1 b3s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H2 n3 band2 b3s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H3 n3 band3 b3s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XB3H4 n3 band4 b3s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output restorer
* small first stage, loads n2 lightly
XR1P r1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1N r1 n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives 30 fF with edges near 50 ps
XR2P clk r1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR2N clk r1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* restorer wires, clk routed about 50 um
Cwr1 r1 vss 1f
Cwclk clk vss 5f

* restorer dummies, balance the load of n2 on n1 and n3
XD1P d1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1N d1 n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P d3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3N d3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy outputs, stubs only
Cwd1 d1 vss 1f
Cwd3 d3 vss 1f

.ends vco
