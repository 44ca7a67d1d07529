vco testbench
.include ../spice/vco.spice
.include ../spice/bias.spice

* supplies, the ring's own kept apart from the bench drivers and load
Vsup vdd 0 {vdd}
Vbench vbench 0 {vdd}

* tail current, sunk from the tail pin as gm and idac do
Itail tail 0 dc 175u

* enable driver, en rises at 1 ns
Ven enin 0 pulse(0 {vdd} 0.9n 50p 50p 1u 2u)
XE1P enb enin vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N enb enin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P en enb vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2N en enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* band bits, static ties that the control loop flips
Rh0 band0 vbench 1g
Rl0 band0 0 10
Rh1 band1 vbench 1g
Rl1 band1 0 10
Rh2 band2 vbench 1g
Rl2 band2 0 10
Rh3 band3 vbench 1g
Rl3 band3 0 10
Rh4 band4 vbench 1g
Rl4 band4 0 10

* bias block for the fixed share, other outputs into diodes
XB vbench ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias
XLcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLgm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLt2d ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLvcm ib_vcm ib_vcm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XDUT tail ib_ring band0 band1 band2 band3 band4 en clk vdd 0 vco

* clk load, inputs of fbdiv, t2d and postdiv, about 30 fF of gate
XLP clkb clk vbench vbench sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XLN clkb clk 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
XL2P clkbb clkb vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2N clkbb clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* cases: band code, tail current, temperature (999 keeps the corner's), supply (0 keeps it)
let mid = 6
compose code values 6 6 6 6 6 0 31 6 6 6 6
compose itail values 175u 75u 275u 165u 185u 275u 75u 175u 175u 175u 175u
compose tcase values 999 999 999 999 999 999 999 (-40) 125 999 999
compose vcase values 0 0 0 0 0 0 0 0 0 1.71 1.89
let freq = vector(11)*0
set tcorner = "$temp"
let start = 0
let power = 0
let vtl = 0
let vth = 0
let failed = 0
let ncase = length(code)
let vnom = 0
let level = 0
let half = 0
let g = 0
let step = 0
let stop = 0
let count = 0
let tries = 0
let i = 0
while i < ncase

  * set the band bits, tail current, temperature and supply
  let c = code[i]
  let k = 0
  while k < 5
    let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
    if bit > 0.5
      alter rh$&k = 10
      alter rl$&k = 1g
    else
      alter rh$&k = 1g
      alter rl$&k = 10
    end
    let k = k + 1
  end
  let cur = itail[i]
  alter itail dc = $&cur
  if tcase[i] < 998
    let tnew = tcase[i]
    set tnew = "$&tnew"
    option temp = $tnew
  else
    option temp = $tcorner
  end
  if vcase[i] > 0
    let level = vcase[i]
    alter vsup dc = $&level
    alter vbench dc = $&level
  end
  echo "case $&i: band $&c, tail $&cur A"

  * 50 steps a cycle of a guess from case 0, run again longer while too few periods are in
  let g = freq[0]*1.1e6
  if i = 0
    let g = 3e9
  end
  if i = 5
    let g = 4e9
  end
  if i = 6
    let g = freq[0]*0.3e6
  end
  let step = 1/(50*g)
  let stop = 1.1e-9 + 9/g
  let count = 0
  let tries = 0
  while count < 7.5
    if tries > 3
      break
    end
    if tries > 0
      destroy all
    end
    tran $&step $&stop 0 $&step
    let half = v(vdd)[0]/2
    let above = v(clk) gt half
    let n = length(above)
    let edges = above[1,n-1] - above[0,n-2]
    let rises = edges gt 0.5
    let count = mean(rises)*length(rises)
    let stop = stop*2.5
    let tries = tries + 1
  end

  * four periods after three rises, each measure checked
  if count > 7.5
    let ta = -1
    let tb = -1
    meas tran ta when v(clk)=$&half rise=3
    meas tran tb when v(clk)=$&half rise=7
    if ta > 0 & tb > ta
      let freq[i] = 4/(tb - ta)/1e6
      if i = 0
        let high = v(vdd)[0]*0.9
        let ten = -1
        let tclk = -1
        meas tran ten when v(en)=$&half rise=1
        meas tran tclk when v(clk)=$&high rise=1
        let start = (tclk - ten)*1e9
        meas tran isup avg i(vsup) from=$&ta to=$&tb
        let power = -isup*v(vdd)[0]*1e3
        if ten < 0 | tclk < ten
          let failed = failed + 1
        end
      end
    end
  end
  let last = length(v(tail)) - 1
  if i = 1
    let vtl = v(tail)[last]
  end
  if i = 2
    let vth = v(tail)[last]
  end
  destroy all
  if freq[i] <= 0
    let failed = failed + 1
    echo "error: no clock in case $&i"
  end
  let i = i + 1
end
option temp = $tcorner

* figures
let f_mid = freq[0]
let f_lo = freq[1]
let f_hi = freq[2]
let kvco = (freq[4] - freq[3])/20
let f_top = freq[5]
let f_bottom = freq[6]
let s_mid = (ln(freq[4]) - ln(freq[3]))/(ln(185) - ln(165))
let f_cold = freq[7]
let f_hot = freq[8]
let fmax = max(f_cold, max(f_hot, f_mid))
let fmin = min(f_cold, min(f_hot, f_mid))
let drift = (fmax - fmin)/f_mid*100
let push = (freq[10] - freq[9])/0.18
let push_pct = 100*(freq[10] - freq[9])/f_mid
if failed > 0
  echo "error: $&failed cases gave no clock, no figures"
else
  echo "band_mid = $&mid"
  echo "f_mid_mhz = $&f_mid"
  echo "f_lo_mhz = $&f_lo"
  echo "f_hi_mhz = $&f_hi"
  echo "kvco_mhz_per_ua = $&kvco"
  echo "s_mid = $&s_mid"
  echo "f_top_mhz = $&f_top"
  echo "f_bottom_mhz = $&f_bottom"
  echo "power_mw = $&power"
  echo "startup_ns = $&start"
  echo "vtail_lo_v = $&vtl"
  echo "vtail_hi_v = $&vth"
  echo "f_cold_mhz = $&f_cold"
  echo "f_hot_mhz = $&f_hot"
  echo "drift_pct = $&drift"
  echo "push_mhz_per_v = $&push"
  echo "push_pct = $&push_pct"
end
.endc
.end
