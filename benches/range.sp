OPHID range testbench
.include ../spice/bias.spice
.include ../spice/cp.spice
.include ../spice/gm.spice
.include ../spice/idac.spice
.include ../spice/vco.spice
.include ../spice/fbdiv.spice
.include ../spice/t2d.spice
.include ../spice/postdiv.spice
.include ../spice/outbuf.spice

Vsup vdd 0 {vdd}

* ring enable at 0.5 ns through a two-inverter driver
Ven en_src 0 pulse(0 {vdd} 0.5n 50p 50p 1 2)
XE1P enb en_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE1N enb en_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XE2P en enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE2N en enb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* register bits, each a pair of ties that the control loop flips
Rhd0 d0 vdd 1g
Rld0 d0 0 10
Rhd1 d1 vdd 1g
Rld1 d1 0 10
Rhd2 d2 vdd 1g
Rld2 d2 0 10
Rhd3 d3 vdd 1g
Rld3 d3 0 10
Rhd4 d4 vdd 1g
Rld4 d4 0 10
Rhd5 d5 vdd 1g
Rld5 d5 0 10
Rhd6 d6 vdd 1g
Rld6 d6 0 10
Rhd7 d7 vdd 1g
Rld7 d7 0 10
Rhd8 d8 vdd 1g
Rld8 d8 0 10
Rhd9 d9 vdd 1g
Rld9 d9 0 10
Rhd10 d10 vdd 1g
Rld10 d10 0 10
Rhb0 b0 vdd 1g
Rlb0 b0 0 10
Rhb1 b1 vdd 1g
Rlb1 b1 0 10
Rhb2 b2 vdd 1g
Rlb2 b2 0 10
Rhb3 b3 vdd 1g
Rlb3 b3 0 10
Rhb4 b4 vdd 1g
Rlb4 b4 0 10
Rhs0 sel0 vdd 1g
Rls0 sel0 0 10
Rhs1 sel1 vdd 1g
Rls1 sel1 0 10
Rhoe oe vdd 1g
Rloe oe 0 10

* bias and the idle pump, whose buffer gives vcm
XB vdd ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias
XP 0 vdd 0 vdd 0 0 0 0 0 vdd ib_cp ib_vcm pprop vcm vdd 0 cp

* tail chain: the transconductor at vprop = vcm and the DAC. The gate filter
* bypass is on, so that a transient operating point settles it at once
Vprop vprop vcm 0
XG vprop vcm ib_gm vdd tail vdd 0 gm
XI d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 ib_dac tail vdd 0 idac
Vtail ring_tail tail 0
XDUT ring_tail ib_ring b0 b1 b2 b3 b4 en clk vdd 0 vco

* ring clock load: feedback divider held in sync at N = 24, the converter held
* clear, and the output path
XF clk 0 0 0 vdd vdd vdd fb vdd 0 fbdiv
XT 0 0 clk 0 0 0 0 0 0 0 0 0 0 vdd ib_t2d
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 sign ovr vdd 0 t2d
XD clk sel0 sel1 oe dclk vdd 0 postdiv
XO dclk clk_out vdd 0 outbuf
* clock tree input
Cload clk_out 0 50f
* wires between the blocks, as in the whole PLL
Cwclk clk 0 15f
Cwtail tail 0 10f
Cwdclk dclk 0 5f

* 1 TOhm from every node to ground gives the converter's dynamic nodes a DC path
.option method=trap klu rshunt=1e12
.control
set num_threads=1

* case table: band, DAC code, divider select, output enable, supply, temperature
* (0 keeps the corner's), and the node that is timed (1 = clk_out)
* 0 to 63: every band at the top and the bottom of the guard window
* 64, 65: the highest band undivided and the lowest divided by 8 at the output
* 66 to 71: bands 0, 15 and 31 at the DAC's clamps
* 72 to 83: the same bands at mid-code over supply, then over temperature
let nb = 32
let ncase = 84
let cband = 0*vector(ncase)
let ccode = 0*vector(ncase)
let csel = 0*vector(ncase)
let coe = 0*vector(ncase)
let cvdd = 0*vector(ncase)
let ctemp = 0*vector(ncase)
let cout = 0*vector(ncase)
let freq = 0*vector(ncase)
let itail = 0*vector(ncase)
let swing = 0*vector(ncase)
let k = 0
while k < nb
  let cband[2*k] = k
  let ccode[2*k] = 1791
  let cband[2*k+1] = k
  let ccode[2*k+1] = 256
  let k = k + 1
end
let ccode[64] = 1791
let coe[64] = 1
let cout[64] = 1
let cband[65] = 31
let ccode[65] = 256
let csel[65] = 3
let coe[65] = 1
let cout[65] = 1
compose tband values 0 15 31
let k = 0
while k < 3
  let cband[66+2*k] = tband[k]
  let ccode[66+2*k] = 0
  let cband[67+2*k] = tband[k]
  let ccode[67+2*k] = 2047
  let j = 0
  while j < 4
    let cband[72+4*k+j] = tband[k]
    let ccode[72+4*k+j] = 1024
    let j = j + 1
  end
  let cvdd[72+4*k] = 1.71
  let cvdd[73+4*k] = 1.89
  let ctemp[74+4*k] = -40
  let ctemp[75+4*k] = 125
  let k = k + 1
end

* supply cases of every band first, so that no case after a temperature change
* needs the corner's own temperature back
let order = 0*vector(ncase)
let k = 0
while k < 72
  let order[k] = k
  let k = k + 1
end
let k = 0
while k < 3
  let order[72+2*k] = 72+4*k
  let order[73+2*k] = 73+4*k
  let order[78+2*k] = 74+4*k
  let order[79+2*k] = 75+4*k
  let k = k + 1
end

* period estimate: the last top-of-window period, widened by the band's own ratio
let p_est = 0.9n
let r_est = 2
let vnom = 0
let n = 0
while n < ncase
  let i = order[n]
  let band = cband[i]
  let code = ccode[i]

  * set the bits
  let b = 0
  while b < 11
    let bit = floor(code/2^b) - 2*floor(code/2^(b+1))
    if bit > 0.5
      alter rhd$&b = 10
      alter rld$&b = 1g
    else
      alter rhd$&b = 1g
      alter rld$&b = 10
    end
    let b = b + 1
  end
  let b = 0
  while b < 5
    let bit = floor(band/2^b) - 2*floor(band/2^(b+1))
    if bit > 0.5
      alter rhb$&b = 10
      alter rlb$&b = 1g
    else
      alter rhb$&b = 1g
      alter rlb$&b = 10
    end
    let b = b + 1
  end
  let sel = csel[i]
  let b = 0
  while b < 2
    let bit = floor(sel/2^b) - 2*floor(sel/2^(b+1))
    if bit > 0.5
      alter rhs$&b = 10
      alter rls$&b = 1g
    else
      alter rhs$&b = 1g
      alter rls$&b = 10
    end
    let b = b + 1
  end
  if coe[i] > 0.5
    alter rhoe = 10
    alter rloe = 1g
  else
    alter rhoe = 1g
    alter rloe = 10
  end

  * supply and temperature of the drift cases
  if cvdd[i] > 0
    let vc = cvdd[i]
    alter vsup dc = $&vc
  else
    if vnom > 0
      alter vsup dc = $&vnom
    end
  end
  if abs(ctemp[i]) > 0.5
    let tc = ctemp[i]
    set tnew = "$&tc"
    option temp = $tnew
  end

  * period estimate of this case, from the bands already swept
  if i < 64
    let period = p_est
    if code < 1024
      let period = p_est*r_est
    end
  else
    let period = 1.3/freq[2*band+1]
    if code > 2000
      let period = 1/freq[2*band]
    end
  end
  if abs(ctemp[i]) > 0.5
    let period = period*1.3
  end
  if cvdd[i] > 0
    let period = period*1.3
  end
  let tstep = period/50

  * run from the stopped ring, time four periods after three, or three
  * output periods after one at the output
  if cout[i] > 0.5
    let period = period*(1 + 7*csel[i]/3)
  end
  let tstop = 1n + 9*period
  tran $&tstep $&tstop 0 $&tstep
  if vnom = 0
    let vnom = v(vdd)[0]
  end
  let half = v(vdd)[0]/2
  if cout[i] > 0.5
    meas tran ta when v(clk_out)=$&half rise=2
    meas tran tb when v(clk_out)=$&half rise=5
    let freq[i] = 3/(tb - ta)
    meas tran vlo min v(clk_out) from=$&ta to=$&tb
    meas tran vhi max v(clk_out) from=$&ta to=$&tb
    let swing[i] = (vhi - vlo)/v(vdd)[0]
  else
    meas tran ta when v(clk)=$&half rise=3
    meas tran tb when v(clk)=$&half rise=7
    let freq[i] = 4/(tb - ta)
  end
  meas tran ia avg i(vtail) from=$&ta to=$&tb
  let itail[i] = ia
  let fr = freq[i]
  if i < 64
    if code > 1024
      let p_est = 1/fr
    else
      let r_est = freq[i-1]/fr*1.1
    end
  end
  echo "case $&i: band $&band code $&code: $&fr Hz, tail $&ia A"
  destroy all
  let n = n + 1
end

* range at the output
let out_high_mhz = freq[64]/1e6
if swing[64] < 0.8
  let out_high_mhz = 0
end
let out_low_mhz = freq[65]/1e6
if swing[65] < 0.8
  let out_low_mhz = 0
end

* overlap of adjacent bands, as a share of the narrower
let f_top = 0*vector(nb)
let f_bot = 0*vector(nb)
let k = 0
while k < nb
  let f_top[k] = freq[2*k]
  let f_bot[k] = freq[2*k+1]
  let k = k + 1
end
let ov = 0*vector(nb - 1)
let gap = 0*vector(nb - 1)
let k = 0
while k < nb - 1
  let w0 = f_top[k] - f_bot[k]
  let w1 = f_top[k+1] - f_bot[k+1]
  let ov[k] = (f_top[k+1] - f_bot[k])/min(w0, w1)*100
  let gap[k] = (f_top[k]/f_top[k+1] - 1)*100
  let k = k + 1
end
let overlap_pct = vecmin(ov)
let r_min = vecmin(f_top/f_bot)
let step_max_pct = vecmax(gap)
let top_mhz = f_top[0]/1e6
let bottom_mhz = f_bot[31]/1e6
let itail_bottom_ua = itail[1]*1e6
let itail_top_ua = itail[0]*1e6

* drift budget: room from a guard edge to the clamp against the drift at a fixed code
let room_low = 0*vector(3)
let room_high = 0*vector(3)
let dsupply = 0*vector(3)
let dtemp = 0*vector(3)
let push = 0*vector(3)
let k = 0
while k < 3
  let bb = tband[k]
  let room_low[k] = (freq[2*bb+1] - freq[66+2*k])/freq[2*bb+1]*100
  let room_high[k] = (freq[67+2*k] - freq[2*bb])/freq[2*bb]*100
  let f71 = freq[72+4*k]
  let f89 = freq[73+4*k]
  let fcold = freq[74+4*k]
  let fhot = freq[75+4*k]
  let dsupply[k] = abs(f89 - f71)/min(f71, f89)*100
  let dtemp[k] = abs(fhot - fcold)/min(fhot, fcold)*100
  let push[k] = (f89 - f71)/0.18/1e6
  let k = k + 1
end
let drift = dsupply + dtemp
let drift_supply_pct = vecmax(dsupply)
let drift_temp_pct = vecmax(dtemp)
let push_mhz_per_v = vecmax(abs(push))
let room_low_pct = vecmin(room_low)
let room_high_pct = vecmin(room_high)
let drift_margin_low_pct = vecmin(room_low - drift)
let drift_margin_high_pct = vecmin(room_high - drift)

echo "out_high_mhz = $&out_high_mhz"
echo "out_low_mhz = $&out_low_mhz"
echo "overlap_pct = $&overlap_pct"
echo "top_mhz = $&top_mhz"
echo "bottom_mhz = $&bottom_mhz"
echo "r_min = $&r_min"
echo "step_max_pct = $&step_max_pct"
echo "itail_bottom_ua = $&itail_bottom_ua"
echo "itail_top_ua = $&itail_top_ua"
echo "room_low_pct = $&room_low_pct"
echo "room_high_pct = $&room_high_pct"
echo "drift_supply_pct = $&drift_supply_pct"
echo "drift_temp_pct = $&drift_temp_pct"
echo "push_mhz_per_v = $&push_mhz_per_v"
echo "drift_margin_low_pct = $&drift_margin_low_pct"
echo "drift_margin_high_pct = $&drift_margin_high_pct"
.endc
.end
