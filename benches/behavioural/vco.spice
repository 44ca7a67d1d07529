* Behavioural ring oscillator
* The fitted .param values come from the include file that
* benches/behavioural_fit.py writes, and must be read before this file.

* phase and frequency of the ring, read by the stand-in dividers
.global ophid_ring_phase ophid_ring_freq

.subckt vco tail ifix band0 band1 band2 band3 band4 en clk vdd vss

* tail input and fixed share, the transistor ring's own devices
XMT tail_diode tail_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMM ifix tail_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.7 m=3 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB ifix ifix vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sense the tail current, 1 V per mA
vsense tail_diode tail 0
hsense itail vss vsense 1k

* band code, read to catch a run at a band that was not fitted
bcode code vss v = (v(band0) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 1 : 0)
+ + (v(band1) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 2 : 0)
+ + (v(band2) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 4 : 0)
+ + (v(band3) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 8 : 0)
+ + (v(band4) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 16 : 0)

* frequency in GHz from the fitted quartic
* Outside the fitted span the quartic is continued along its end tangent, so a large
* proportional kick cannot fold the frequency back. At any band but the fitted one the
* ring crawls at 50 MHz, so that such a run cannot lock.
.param beh_vco_norm={1/(1000*beh_vco_is)}
bx x vss v = (v(itail) - 1000*beh_vco_i0)*beh_vco_norm
bxc xc vss v = min(max(v(x), -1), 1)
bfreq ophid_ring_freq vss v = abs(v(code) - beh_vco_band) > 0.5 ? 0.05 : max(0.05, 1e-9*(beh_vco_c0
+ + v(xc)*(beh_vco_c1 + v(xc)*(beh_vco_c2 + v(xc)*(beh_vco_c3 + v(xc)*beh_vco_c4)))
+ + (beh_vco_c1 + v(xc)*(2*beh_vco_c2 + v(xc)*(3*beh_vco_c3 + 4*beh_vco_c4*v(xc))))*(v(x) - v(xc))))

* run gate
ben run vss v = 0.5*(1 + tanh((v(en) - v(vss) - 0.5*(v(vdd) - v(vss)))/0.05))

* integrate phase in cycles on 1 nF, 1 A per GHz
* The operating point holds the phase at three quarters of a cycle through 1 S, where clk
* is low and the next rising edge is a quarter cycle away. A weak leak there sends the
* whole PLL's operating point into source stepping.
bphase vss ophid_ring_phase i = time > 0 ? v(ophid_ring_freq)*v(run) : 0.75 - v(ophid_ring_phase)
cphase ophid_ring_phase vss 1n

* restored clock, 10 to 90 percent in beh_vco_edge
bclk clk vss v = (v(vdd) - v(vss))*v(run)*0.5*(1 + tanh(2.197/(6.2832*beh_vco_edge*1e9*v(ophid_ring_freq))
+ *sin(6.2832*v(ophid_ring_phase))))

.ends vco
