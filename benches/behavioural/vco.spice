* Behavioural ring oscillator
* Stands in for the transistor vco in the fallback settling run. The tail pin
* looks like a diode-connected pMOS (0.6 V plus 2 kOhm), and the frequency
* follows the sunk current through the d_osc table ophid_beh_osc, which the
* loop bench fits to the transistor vco at the same corner (1 V of control
* per mA of tail current).
.subckt vco tail band0 band1 band2 band3 band4 en clk vdd vss

* tail load
vdrop vdd tail_top 0.6
rtail tail_top tail_sense 2k
vsense tail_sense tail 0
hctl ctl vss vsense 1000

* oscillator and stop gate
aosc ctl clk_free ophid_beh_osc
aen [en] [en_d] ophid_beh_adc
aand [clk_free en_d] clk_gated ophid_beh_and
aout [clk_gated] [clk] ophid_beh_dac
.ends vco
