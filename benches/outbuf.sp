OPHID outbuf testbench
.include ../spice/outbuf.spice

.param tclk=0.8333n

* bench inverter for the source driver
.subckt tb_inv a y vdd vss wn=0.84 wp=1.68
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* supplies, the buffer on its own rail to read its power
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vss vss 0 0

* 1.2 GHz clock through a driver about as strong as the postdiv output gate
Vclk clksrc 0 pulse(0 {vdd} 0 40p 40p {tclk/2-40p} {tclk})
Xck1 clksrc clkb vdd vss tb_inv wn=0.84 wp=1.68
Xck2 clkb dclk vdd vss tb_inv wn=0.84 wp=1.68

Xdut dclk clk_out vbuf vss outbuf

* clock tree input, 50 fF
Cload clk_out 0 50f

.option method=trap
.control
set num_threads=1

* run 20 cycles, measure over the last ten
tran 1p 17n 0 2p
let v10 = v(vdd)[0]*0.1
let v50 = v(vdd)[0]*0.5
let v90 = v(vdd)[0]*0.9
meas tran trise trig v(clk_out) val=$&v10 rise=12 targ v(clk_out) val=$&v90 rise=12
meas tran tfall trig v(clk_out) val=$&v90 fall=12 targ v(clk_out) val=$&v10 fall=12
meas tran thigh trig v(clk_out) val=$&v50 rise=10 targ v(clk_out) val=$&v50 fall=10
meas tran ta when v(clk_out)=$&v50 rise=10
meas tran tb when v(clk_out)=$&v50 rise=20
meas tran qbuf integ i(vbuf) from=$&ta to=$&tb
let period = (tb - ta)/10
let rise_ps = trise*1e12
let fall_ps = tfall*1e12
let duty_pct = 100*thigh/period
let power_mw = -qbuf*v(vdd)[0]/(tb - ta)*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "power_mw = $&power_mw"
.endc
.end
