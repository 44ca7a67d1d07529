* OPHID clock generator
* The loop logic sits outside this subcircuit, so its codes, controls and the
* converter's result are ports. fb, vprop and vcm are brought out for observation.
.subckt ophid ref
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10
+ band0 band1 band2 band3 band4
+ icp0 icp1 icp2 icp3 icp4 icp5
+ ratio0 ratio1 ratio2 ratio3 ratio4
+ n0 n1 n2 n3 n4
+ sync cal t2d_clr pfd_clr hold_up hold_dn gm_fast ring_en bias_en sel0 sel1 oe
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr
+ fb vprop vcm clk_out vdd vss

* bias
xbias bias_en ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd vss bias

* proportional path
xpfd ref fb pfd_clr hold_up hold_dn up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 ib_cp ib_vcm vprop vcm vdd vss cp
xgm vprop vcm ib_gm gm_fast tail vdd vss gm

* integral path
xt2d up dn clk ref n2 n3 n4 ratio0 ratio1 ratio2 ratio3 ratio4 cal t2d_clr ib_t2d
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd vss t2d
xidac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8 dac9 dac10 ib_dac tail vdd vss idac

* ring and dividers
* sense source only, it carries the tail current and drops nothing
vtail ring_tail tail 0
xvco ring_tail ib_ring band0 band1 band2 band3 band4 ring_en clk vdd vss vco
xfbdiv clk n0 n1 n2 n3 n4 sync fb vdd vss fbdiv
xpostdiv clk sel0 sel1 oe dclk vdd vss postdiv
xoutbuf dclk clk_out vdd vss outbuf

* wire loads between blocks
* ring clock runs to three blocks, about 150 um
cwclk clk vss 15f
* fb and ref each cross to the pfd and t2d, about 80 um
cwfb fb vss 8f
cwref ref vss 8f
* pfd outputs to pump and converter, about 60 um each
cwup up vss 6f
cwdn dn vss 6f
cwupb upb vss 4f
cwdnb dnb vss 4f
* tail node joins idac, gm and the ring mirror, about 100 um
cwtail tail vss 10f
* vprop and vcm between pump and gm, about 50 um
cwvprop vprop vss 5f
cwvcm vcm vss 5f
* divided clock to the output buffer, about 50 um
cwdclk dclk vss 5f
.ends ophid
