* Behavioural output divider
* Passes the ring clock through for the ÷1 setting of the lock run, gated by oe.
.subckt postdiv clk sel0 sel1 oe dclk vdd vss
aclk [clk oe] [clk_d oe_d] ophid_beh_adc
aand [clk_d oe_d] dclk_d ophid_beh_and
aout [dclk_d] [dclk] ophid_beh_dac
.ends postdiv
