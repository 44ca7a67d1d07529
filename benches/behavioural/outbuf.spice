* Behavioural output buffer
.subckt outbuf dclk clk_out vdd vss
ain [dclk] [dclk_d] ophid_beh_adc
aout [dclk_d] [clk_out] ophid_beh_dac
.ends outbuf
