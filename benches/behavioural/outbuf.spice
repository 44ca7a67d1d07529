* Behavioural output buffer
* The copy draws its load current from the ideal source, not from vdd, so a run with
* this stand-in gives no output power.

.subckt outbuf dclk clk_out vdd vss
bout clk_out vss v = v(dclk) - v(vss)
.ends outbuf
