* OPHID charge pump

.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 ib_cp ib_vcm vprop vcm vdd vss

* pump bias
* Every multiplied device also carries mult, because the kit's mismatch model
* otherwise gives all m copies one shared offset. The layout must draw them as
* separate units, common-centroid for each up and dn bit against its diode.
* 4 units of 3.5 uA: takes the 14 uA of ib_cp
XMbn ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* 16 units: 56 uA into the pfet diode
* Only this copy and the pfet diode sit in the up path and not the dn path, so
* their offsets set the up/dn mismatch. Four times the units halve it for 42 uA.
XMbm vbp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
* 16 pfet units, 7.8 um not 8: lifts the array 2.5% to offset its lower source-drain voltage
XMbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.8 l=2 ad=2.262 as=2.262 pd=16.18 ps=16.18 m=16 mult=16

* code inverters
* minimum code inverter, pfet: static
XMi0p icpb0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum code inverter, nfet: static
XMi0n icpb0 icp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum code inverter, pfet: static
XMi1p icpb1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum code inverter, nfet: static
XMi1n icpb1 icp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum code inverter, pfet: static
XMi2p icpb2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum code inverter, nfet: static
XMi2n icpb2 icp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum code inverter, pfet: static
XMi3p icpb3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum code inverter, nfet: static
XMi3n icpb3 icp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum code inverter, pfet: static
XMi4p icpb4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum code inverter, nfet: static
XMi4n icpb4 icp4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum code inverter, pfet: static
XMi5p icpb5 icp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum code inverter, nfet: static
XMi5n icpb5 icp5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dn sources: 2^k units of 3.5 uA per bit
* Each bit switches its gate between the bias and vss, so no switch sits in the current path.
* bit 0: 1 unit, 3.5 uA
XMn0 ndn gn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum pass nfet to the bias: gate is static
XMn0t ib_cp icp0 gn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMn0u ib_cp icpb0 gn0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-down: turns the bit off
XMn0o gn0 icpb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1: 2 units, 7 uA
XMn1 ndn gn1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
* minimum pass nfet to the bias: gate is static
XMn1t ib_cp icp1 gn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMn1u ib_cp icpb1 gn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-down: turns the bit off
XMn1o gn1 icpb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2: 4 units, 14 uA
XMn2 ndn gn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* minimum pass nfet to the bias: gate is static
XMn2t ib_cp icp2 gn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMn2u ib_cp icpb2 gn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-down: turns the bit off
XMn2o gn2 icpb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3: 8 units, 28 uA
XMn3 ndn gn3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* minimum pass nfet to the bias: gate is static
XMn3t ib_cp icp3 gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMn3u ib_cp icpb3 gn3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-down: turns the bit off
XMn3o gn3 icpb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 4: 16 units, 56 uA
XMn4 ndn gn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
* minimum pass nfet to the bias: gate is static
XMn4t ib_cp icp4 gn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMn4u ib_cp icpb4 gn4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-down: turns the bit off
XMn4o gn4 icpb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 5: 32 units, 112 uA
XMn5 ndn gn5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
* minimum pass nfet to the bias: gate is static
XMn5t ib_cp icp5 gn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMn5u ib_cp icpb5 gn5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-down: turns the bit off
XMn5o gn5 icpb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* up sources: 2^k pfet units of 3.5 uA per bit, gates switched between the bias and vdd
* 8/2 um units, twice the first width: the lower overdrive leaves more of the 0.55 V
* that ss_hot gives the sources and switch with vprop 0.3 V above vcm.
* bit 0: 1 unit, 3.5 uA
XMp0 nup gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* minimum pass nfet to the bias: gate is static
XMp0t vbp icp0 gp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMp0u vbp icpb0 gp0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-up: turns the bit off
XMp0o gp0 icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 1: 2 units, 7 uA
XMp1 nup gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
* minimum pass nfet to the bias: gate is static
XMp1t vbp icp1 gp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMp1u vbp icpb1 gp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-up: turns the bit off
XMp1o gp1 icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 2: 4 units, 14 uA
XMp2 nup gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4
* minimum pass nfet to the bias: gate is static
XMp2t vbp icp2 gp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMp2u vbp icpb2 gp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-up: turns the bit off
XMp2o gp2 icp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 3: 8 units, 28 uA
XMp3 nup gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8 mult=8
* minimum pass nfet to the bias: gate is static
XMp3t vbp icp3 gp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMp3u vbp icpb3 gp3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-up: turns the bit off
XMp3o gp3 icp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 4: 16 units, 56 uA
XMp4 nup gp4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16
* minimum pass nfet to the bias: gate is static
XMp4t vbp icp4 gp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMp4u vbp icpb4 gp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-up: turns the bit off
XMp4o gp4 icp4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bit 5: 32 units, 112 uA
XMp5 nup gp5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=32 mult=32
* minimum pass nfet to the bias: gate is static
XMp5t vbp icp5 gp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pass pfet to the bias
XMp5u vbp icpb5 gp5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum pull-up: turns the bit off
XMp5o gp5 icp5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* steering switches: 6 um up, 3 um dn
* At 3 um the up switch cost 15% of the full-scale up current at ss_hot with vprop
* 0.3 V above vcm, where the pfet sources have about 0.55 V left.
* The off side dumps into vcm, so the sources never turn off and vcm carries only their difference.
* up into vprop
XSp1 vprop upb nup vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* up into the dump at vcm
XSp2 vcm up nup vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dn out of vprop
XSn1 vprop dn ndn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dn out of the dump at vcm
XSn2 vcm dnb ndn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* loop filter: R = 10 kOhm in parallel with Cr = 0.32 pF
* Gm·R is about 1.5 at typical, so a mid-range pump code gives alpha = 0.2
* and the slow corner still has code range left.
* 28.4 squares of high poly: 10 kOhm at typical
XRf vprop vcm vss sky130_fd_pr__res_high_po w=1 l=28.4
* 160 um2 of MIM: 0.32 pF, so the pole with the transconductor's input stays under 5 ns
* at ss_hot, where R and C are both high (0.4 pF gave 5.65 ns there)
XCf vprop vcm sky130_fd_pr__cap_mim_m3_1 w=20 l=8

* vcm reference: half of vdd
* upper leg, 110 kOhm of xhigh poly: 8 uA down the divider
XRv1 vdd vref vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
* lower leg, matched to the upper one
XRv2 vref vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=15
* 1 pF: filters the divider at 3 MHz
XCv vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* vcm buffer bias
* 4 units: takes the 10 uA of ib_vcm
XMvb ib_vcm ib_vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
* 8 units: 20 uA tail
XMvt tail ib_vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
* 40 units: 100 uA output sink, covers the 60 uA of R at 0.3 V and the pump difference
XMvs vcm ib_vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=40 mult=40

* vcm buffer: input pair, mirror load, output stage
* input pair, 4/0.5 lvt: the tail stays saturated at vcm = 0.86 V
XMva o1 vref tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* feedback input, matched to the reference input
XMvc o2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, 2/0.5: 10 uA per side
XMvd o2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror output, matched to its diode
XMve o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 times the load: 100 uA at zero offset
XMvo vcm o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
* Miller capacitor, 2 pF: unity gain near 20 MHz, below the output pole
XCc o1 cz sky130_fd_pr__cap_mim_m3_1 w=28 l=36
* zero-nulling resistor, about 2 kOhm: near 1/gm of the output stage
XRz cz vcm vss sky130_fd_pr__res_high_po w=1 l=5.5
* 2 pF decoupling: absorbs switch kicks faster than the loop
XCd vcm vss sky130_fd_pr__cap_mim_m3_1 w=28 l=36

* wire loads
* 30 um each: source arrays to switches
Cwnup nup vss 3f
Cwndn ndn vss 3f
* 50 um: vprop to filter and gm
Cwvprop vprop vss 5f
* 100 um: vcm to filter, gm and dump switches
Cwvcm vcm vss 10f
* 20 um: bias rails across the arrays
Cwvbp vbp vss 2f
Cwvbn ib_cp vss 2f
.ends cp
