* Behavioural output divider
* dclk is computed from the stand-in ring's phase, so this divider only runs behind
* the behavioural vco. Its edges lie on ring rising edges, but the choice of edge after
* a select change is arbitrary, unlike the transistor divider's.

.subckt postdiv clk sel0 sel1 oe dclk vdd vss

* ratio 1, 2, 4 or 8 from the select pins
bratio ratio vss v = (v(sel0) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 2 : 1)
+ * (v(sel1) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 4 : 1)

* output gate
bon on vss v = 0.5*(1 + tanh((v(oe) - v(vss) - 0.5*(v(vdd) - v(vss)))/0.05))

* divided clock with the ring's edge time
bdclk dclk vss v = (v(vdd) - v(vss))*v(on)*0.5*(1 + tanh(2.197*v(ratio)
+ /(6.2832*beh_vco_edge*1e9*v(ophid_ring_freq))*sin(6.2832*v(ophid_ring_phase)/v(ratio))))

.ends postdiv
