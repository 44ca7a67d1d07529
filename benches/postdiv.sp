OPHID postdiv testbench
.include ../spice/postdiv.spice

.param tclk=0.8333n

* bench inverter for the source drivers
.subckt tb_inv a y vdd vss wn=0.84 wp=1.68
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends

* supplies, the divider on its own rail to read its power
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0

* ring clock through a two-inverter driver
Vclk clksrc 0 pulse(0 {vdd} 0 40p 40p {tclk/2-40p} {tclk})
Xck1 clksrc clkb vdd vss tb_inv wn=0.84 wp=1.68
Xck2 clkb clk vdd vss tb_inv wn=2 wp=4

* register bits, changed at times unrelated to clk
* sel 00 until 12 ns, 01 until 28 ns, 10 until 46 ns, 11 until 104 ns, then 00, then 10 from 120 ns
* oe low from 80.3 to 90.6 ns
Vs0 s0src 0 pwl(0 0 12.3n 0 12.35n {vdd} 28.1n {vdd} 28.15n 0 46.2n 0 46.25n {vdd} 104.4n {vdd} 104.45n 0)
Vs1 s1src 0 pwl(0 0 28.1n 0 28.15n {vdd} 104.4n {vdd} 104.45n 0 120.5n 0 120.55n {vdd})
Voe oesrc 0 pwl(0 {vdd} 80.3n {vdd} 80.35n 0 90.6n 0 90.65n {vdd})
Xs0a s0src s0b vdd vss tb_inv
Xs0b s0b sel0 vdd vss tb_inv
Xs1a s1src s1b vdd vss tb_inv
Xs1b s1b sel1 vdd vss tb_inv
Xoea oesrc oeb vdd vss tb_inv
Xoeb oeb oe vdd vss tb_inv

Xdut clk sel0 sel1 oe dclk vdut vss postdiv

* output buffer input stage as the load, 1.5/3.3 um
Xload dclk dclkb vdd vss tb_inv wn=1.5 wp=3.3
Cwload dclkb 0 20f

.option method=trap
.control
set num_threads=1

* run the whole select and gate sequence
tran 2p 135n 0 5p
let vh = v(vdd)[0]/2

* measure clk period and its narrowest half at the input
meas tran ca when v(clk)=$&vh rise=5
meas tran cb when v(clk)=$&vh rise=85
meas tran chi trig v(clk) val=$&vh rise=20 targ v(clk) val=$&vh fall=20
meas tran clo trig v(clk) val=$&vh fall=20 targ v(clk) val=$&vh rise=21
let tc = (cb - ca)/80
let clk_half_ps = min(chi, clo)*1e12

* measure each ratio inside its segment
meas tran d1a when v(dclk)=$&vh rise=1 td=4n
meas tran d1b when v(dclk)=$&vh rise=9 td=4n
meas tran d2a when v(dclk)=$&vh rise=1 td=16n
meas tran d2b when v(dclk)=$&vh rise=5 td=16n
meas tran d4a when v(dclk)=$&vh rise=1 td=32n
meas tran d4b when v(dclk)=$&vh rise=3 td=32n
meas tran d8a when v(dclk)=$&vh rise=1 td=52n
meas tran d8b when v(dclk)=$&vh rise=3 td=52n
let div_1 = (d1b - d1a)/(8*tc)
let div_2 = (d2b - d2a)/(4*tc)
let div_4 = (d4b - d4a)/(2*tc)
let div_8 = (d8b - d8a)/(2*tc)
echo "div_1 = $&div_1"
echo "div_2 = $&div_2"
echo "div_4 = $&div_4"
echo "div_8 = $&div_8"

* measure divide-by-1 power over eight cycles, and check that the chain stays still
meas tran idut avg i(Vdut) from=$&d1a to=$&d1b
meas tran q1pp pp v(xdut.q1b) from=$&d1a to=$&d1b
meas tran q2pp pp v(xdut.q2b) from=$&d1a to=$&d1b
meas tran q3pp pp v(xdut.q3b) from=$&d1a to=$&d1b
let power_div1_uw = -idut*v(vdd)[0]*1e6
let chain_swing_div1_v = max(max(q1pp, q2pp), q3pp)
echo "power_div1_uw = $&power_div1_uw"
echo "chain_swing_div1_v = $&chain_swing_div1_v"

* measure the divide-by-1 duty
meas tran h1r when v(dclk)=$&vh rise=3 td=4n
meas tran h1f when v(dclk)=$&vh fall=1 td=$&h1r
meas tran l1r when v(dclk)=$&vh rise=1 td=$&h1f
let div1_high_ps = (h1f - h1r)*1e12
let div1_low_ps = (l1r - h1f)*1e12
echo "div1_high_ps = $&div1_high_ps"
echo "div1_low_ps = $&div1_low_ps"

* check that oe low holds dclk low
meas tran oemax max v(dclk) from=84n to=90n
echo "dclk_oe_low_v = $&oemax"

* find the narrowest pulse after 3 ns by walking the threshold crossings
let x = v(dclk)
let t = time
let n = length(t)
let i = 1
let last = -1
let narrow = 1
let narrow_at = 0
let count = 0
while i < n
  if t[i] gt 3n
    if (x[i-1] - vh)*(x[i] - vh) lt 0
      let tx = t[i-1] + (vh - x[i-1])*(t[i] - t[i-1])/(x[i] - x[i-1])
      if last gt 0
        let width = tx - last
        let count = count + 1
        if width lt narrow
          let narrow = width
          let narrow_at = tx
        end
      end
      let last = tx
    end
  end
  let i = i + 1
end
let min_pulse_ps = narrow*1e12
let narrow_at_ns = narrow_at*1e9
echo "pulses_seen = $&count"
echo "narrow_at_ns = $&narrow_at_ns"
echo "min_pulse_ps = $&min_pulse_ps"
echo "clk_half_ps = $&clk_half_ps"
.endc
.end
