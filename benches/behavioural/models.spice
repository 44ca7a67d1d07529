* Behavioural stand-in models
* Bridges and gates with 1 ps delays, because XSPICE defaults to 1 ns.
.model ophid_beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model ophid_beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=40e-12 t_fall=40e-12)
.model ophid_beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model ophid_beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
