* Behavioural feedback divider
* fb is computed from the stand-in ring's phase, so this divider only runs behind the
* behavioural vco. clk is a port for the netlist's sake and is not read.

.subckt fbdiv clk n0 n1 n2 n3 n4 sync fb vdd vss

* divide ratio from the program pins
bratio ratio vss v = (v(n0) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 1 : 0)
+ + (v(n1) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 2 : 0)
+ + (v(n2) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 4 : 0)
+ + (v(n3) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 8 : 0)
+ + (v(n4) - v(vss) > 0.5*(v(vdd) - v(vss)) ? 16 : 0)

* track the ring phase while sync is high, hold it once sync falls
* A 1 ps track time stands in for the retiming flop's setup time. The operating point
* tracks whatever sync is, so that the held node is never left floating.
btrack vss start i = (v(ophid_ring_phase) - v(start))*1e3*(time > 0 ? 0.5*(1 + tanh((v(sync)
+ - v(vss) - 0.5*(v(vdd) - v(vss)))/0.02)) : 1)
cstart start vss 1n

* ring cycles since the fitted first edge, less the clk to fb delay
bcount count vss v = v(ophid_ring_phase) - floor(v(start)) - beh_fbdiv_latency
+ - beh_fbdiv_delay*1e9*v(ophid_ring_freq)

* count folded around the nearest multiple of N
bfold fold vss v = v(count) - v(ratio)*floor(v(count)/v(ratio) + 0.5)

* fb high while held, then for two ring cycles from each multiple of N
* The edge width is set in ring cycles from the fitted fb edge time.
bwidth width vss v = beh_fbdiv_edge*1e9*v(ophid_ring_freq)/2.197
bfb fb vss v = (v(vdd) - v(vss))*(0.5*(1 - tanh(v(count)/v(width)))
+ + 0.25*(1 + tanh(v(fold)/v(width)))*(1 + tanh((2 - v(fold))/v(width))))

.ends fbdiv
