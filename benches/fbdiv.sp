OPHID fbdiv testbench
.include ../spice/fbdiv.spice

.param tclk=0.8333n bit0=0 bit1=0 bit2=0 bit3=1 bit4=1

* bench inverter for the source drivers
.subckt tb_inv a y vdd vss wn=0.84 wp=1.68
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* ring clock through a two-inverter driver, about the restorer's strength
Vclk clksrc 0 pulse(0 {vdd} 0 40p 40p {tclk/2-40p} {tclk})
Xck1 clksrc clkb vdd vss tb_inv wn=0.84 wp=1.68
Xck2 clkb clk vdd vss tb_inv wn=2 wp=4

* sync falls halfway between two clk edges
Vsync syncsrc 0 pwl(0 {vdd} {6.5*tclk} {vdd} {6.5*tclk+50p} 0)
Xsy1 syncsrc syncb vdd vss tb_inv
Xsy2 syncb sync vdd vss tb_inv

* divide ratio from the logic, held static
Vb0 b0 0 {bit0*vdd}
Vb1 b1 0 {bit1*vdd}
Vb2 b2 0 {bit2*vdd}
Vb3 b3 0 {bit3*vdd}
Vb4 b4 0 {bit4*vdd}
Xn0a b0 b0b vdd vss tb_inv
Xn0b b0b n0 vdd vss tb_inv
Xn1a b1 b1b vdd vss tb_inv
Xn1b b1b n1 vdd vss tb_inv
Xn2a b2 b2b vdd vss tb_inv
Xn2b b2b n2 vdd vss tb_inv
Xn3a b3 b3b vdd vss tb_inv
Xn3b b3b n3 vdd vss tb_inv
Xn4a b4 b4b vdd vss tb_inv
Xn4b b4b n4 vdd vss tb_inv

Xdut clk n0 n1 n2 n3 n4 sync fb vdd vss fbdiv

* PFD fb input: two gate pairs and its routing, about 5 fF
Xload1 fb fbl1 vdd vss tb_inv wn=0.84 wp=1.68
Xload2 fb fbl2 vdd vss tb_inv wn=0.42 wp=0.84
Cwfb fb 0 1.5f

.option method=trap
.control
set num_threads=1

* run N = 24 at 1.2 GHz
alterparam tclk=0.8333n
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
alterparam bit4=1
reset
tran 2p 94n 0 5p
let vh = v(vdd)[0]/2
meas tran ts24 when v(sync)=$&vh fall=1
meas tran tc24 when v(clk)=$&vh rise=1 td=$&ts24
meas tran ta24 when v(clk)=$&vh rise=10
meas tran tb24 when v(clk)=$&vh rise=40
meas tran f1_24 when v(fb)=$&vh rise=1 td=$&ts24
meas tran f2_24 when v(fb)=$&vh rise=2 td=$&ts24
meas tran f4_24 when v(fb)=$&vh rise=4 td=$&ts24
meas tran w_24 trig v(fb) val=$&vh rise=2 td=$&ts24 targ v(fb) val=$&vh fall=3 td=$&ts24
meas tran fbsync avg v(fb) from=2n to=$&ts24
let t24 = (tb24 - ta24)/30
let ratio_24 = (f4_24 - f2_24)/(2*t24)
let lat24 = (f1_24 - tc24)/t24
let latency_cycles = floor(lat24) + 1
let fb_delay_ps = (lat24 - floor(lat24))*t24*1e12
let width_24 = w_24/t24
echo "ratio_24 = $&ratio_24"
echo "latency_cycles = $&latency_cycles"
echo "fb_delay_ps = $&fb_delay_ps"
echo "fb_width_cycles = $&width_24"
echo "fb_during_sync_v = $&fbsync"

* run N = 12
alterparam bit2=1
alterparam bit3=1
alterparam bit4=0
reset
tran 2p 52n 0 5p
let vh = v(vdd)[0]/2
meas tran ts12 when v(sync)=$&vh fall=1
meas tran tc12 when v(clk)=$&vh rise=1 td=$&ts12
meas tran ta12 when v(clk)=$&vh rise=10
meas tran tb12 when v(clk)=$&vh rise=40
meas tran f1_12 when v(fb)=$&vh rise=1 td=$&ts12
meas tran f2_12 when v(fb)=$&vh rise=2 td=$&ts12
meas tran f4_12 when v(fb)=$&vh rise=4 td=$&ts12
let t12 = (tb12 - ta12)/30
let ratio_12 = (f4_12 - f2_12)/(2*t12)
let latency_12 = floor((f1_12 - tc12)/t12) + 1
echo "ratio_12 = $&ratio_12"
echo "latency_12 = $&latency_12"

* run N = 13
alterparam bit0=1
reset
tran 2p 55n 0 5p
let vh = v(vdd)[0]/2
meas tran ts13 when v(sync)=$&vh fall=1
meas tran tc13 when v(clk)=$&vh rise=1 td=$&ts13
meas tran ta13 when v(clk)=$&vh rise=10
meas tran tb13 when v(clk)=$&vh rise=40
meas tran f1_13 when v(fb)=$&vh rise=1 td=$&ts13
meas tran f2_13 when v(fb)=$&vh rise=2 td=$&ts13
meas tran f4_13 when v(fb)=$&vh rise=4 td=$&ts13
let t13 = (tb13 - ta13)/30
let ratio_13 = (f4_13 - f2_13)/(2*t13)
let latency_13 = floor((f1_13 - tc13)/t13) + 1
echo "ratio_13 = $&ratio_13"
echo "latency_13 = $&latency_13"

* run N = 24 at 1.4 GHz and check every period
alterparam tclk=0.7143n
alterparam bit0=0
alterparam bit2=0
alterparam bit4=1
reset
tran 2p 82n 0 5p
let vh = v(vdd)[0]/2
meas tran ts14 when v(sync)=$&vh fall=1
meas tran ta14 when v(clk)=$&vh rise=10
meas tran tb14 when v(clk)=$&vh rise=40
meas tran g1 when v(fb)=$&vh rise=1 td=$&ts14
meas tran g2 when v(fb)=$&vh rise=2 td=$&ts14
meas tran g3 when v(fb)=$&vh rise=3 td=$&ts14
meas tran g4 when v(fb)=$&vh rise=4 td=$&ts14
meas tran fbmax max v(fb) from=$&g1 to=$&g4
meas tran fbmin min v(fb) from=$&g1 to=$&g4
let t14 = (tb14 - ta14)/30
let p1 = (g2 - g1)/t14
let p2 = (g3 - g2)/t14
let p3 = (g4 - g3)/t14
let worst = max(max(abs(p1 - 24), abs(p2 - 24)), abs(p3 - 24))
let swing = (fbmax gt 1.8*vh) & (fbmin lt 0.2*vh)
let fmax_ok = (worst lt 0.05) & swing
echo "ratio_24_1400 = $&p1 $&p2 $&p3"
echo "fmax_ok = $&fmax_ok"
.endc
.end
