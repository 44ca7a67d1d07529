OPHID ring band testbench
.include ../spice/vco.spice
.include ../spice/bias.spice
.include ../spice/cp.spice
.include ../spice/gm.spice
.include ../spice/idac.spice
.include ../spice/fbdiv.spice
.include ../spice/t2d.spice
.include ../spice/postdiv.spice

* KLU: the default solver takes nearly three times as long on this deck
.option klu

Vsup vdd 0 {vdd}

* band and DAC code bits, set from the control block
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Vd8 d8 0 0
Vd9 d9 0 0
Vd10 d10 0 0

* tail chain as in the chip
XB vdd ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias
* idle pump: its buffer gives vcm, and vprop rests on vcm through the pump's resistor
XP 0 vdd 0 vdd 0 0 0 0 0 0 ib_cp ib_vcm vprop vcm vdd 0 cp
XG vprop vcm ib_gm 0 tail vdd 0 gm
XI d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 ib_dac tail vdd 0 idac
Vtail ring_tail tail 0

* ring, started at 0.5 ns
Ven en 0 pwl(0 0 0.5n 0 0.55n {vdd})
XDUT ring_tail ib_ring b0 b1 b2 b3 b4 en clk vdd 0 vco

* clk load: the divider, the output divider and the converter
* Their inputs load clk as in the chip, but they are held (sync high, output divider
* off, converter cleared) because running them cost 40% more CPU and moved no band by 0.1%.
XF clk 0 0 0 vdd vdd vdd fb vdd 0 fbdiv
Cfb fb 0 8f
XPD clk 0 0 0 dclk vdd 0 postdiv
Cdclk dclk 0 5f
XT 0 0 clk 0 0 0 0 0 0 0 0 0 0 vdd ib_t2d cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd 0 t2d
* clk wire to the three blocks, about 150 um
Cwclk clk 0 15f

.control
set num_threads=1
option method=trap

* Results live in vectors made before the first analysis, so that they outlive
* destroy all. A measure goes into a fresh name in the run's own plot.
let nband = 32
let f_hi = vector(32)*0
let f_lo = vector(32)*0
let i_hi = vector(32)*0
let i_lo = vector(32)*0
let codes = vector(2)
let codes[0] = 1791
let codes[1] = 256
let failed = 0
let periods = 4
let skip = 2
let needed = skip + periods
let guess = 4e9
let vhigh = 0
let half = 0
let band = 0
let j = 0
let k = 0
let bit = 0
let level = 0
let code = 0
let step = 0
let stop = 0
let count = 0
let tries = 0
let freq = 0
let itail = 0

* read the supply
op
let vhigh = v(vdd)
let half = vhigh/2
destroy all
save v(clk) i(Vtail)

* runs: every band at the guard window's ends, 1791 first
while band < nband
  let k = 0
  while k < 5
    let bit = floor(band/2^k) - 2*floor(band/2^(k+1))
    let level = bit*vhigh
    alter vb$&k dc = $&level
    let k = k + 1
  end
  let j = 0
  while j < 2
    let code = codes[j]
    let k = 0
    while k < 11
      let bit = floor(code/2^k) - 2*floor(code/2^(k+1))
      let level = bit*vhigh
      alter vd$&k dc = $&level
      let k = k + 1
    end

    * 50 steps a cycle of the guess, stopped once enough periods are in
    let step = 1/(50*guess)
    let stop = 0.6e-9 + (needed + 1)/(0.85*guess)
    let count = 0
    let tries = 0
    while count < needed + 0.5
      if tries > 3
        break
      end
      if tries > 0
        destroy all
      end
      tran $&step $&stop 0 $&step
      let above = v(clk) gt half
      let n = length(above)
      let edges = above[1,n-1] - above[0,n-2]
      let rises = edges gt 0.5
      let count = mean(rises)*length(rises)
      let stop = stop*2.5
      let tries = tries + 1
    end

    * check every measure, so that a miss never leaves an old value
    let freq = 0
    let itail = 0
    if count > needed - 0.5
      let ta = -1
      let tb = -1
      let im = 0
      meas tran ta when v(clk)=$&half rise=$&skip
      meas tran tb when v(clk)=$&half rise=$&needed
      if ta > 0 & tb > ta
        let freq = periods/(tb - ta)
        meas tran im avg i(Vtail) from=$&ta to=$&tb
        let itail = im
      end
    end
    destroy all
    if freq <= 0
      let failed = failed + 1
      echo "error: no clock in band $&band at code $&code"
      let freq = guess*0.5
    end
    if j = 0
      let f_hi[band] = freq
      let i_hi[band] = itail
      let guess = freq*0.7
    else
      let f_lo[band] = freq
      let i_lo[band] = itail
      let guess = f_hi[band]
    end
    let j = j + 1
  end
  let fh = f_hi[band]/1e6
  let fl = f_lo[band]/1e6
  echo "progress: band $&band, $&fl to $&fh MHz"
  let band = band + 1
end

* figures over the window
let ratio = f_hi/f_lo
let r_min = vecmin(ratio)
let overlap = vector(31)
let b = 0
while b < 31
  let w0 = f_hi[b] - f_lo[b]
  let w1 = f_hi[b+1] - f_lo[b+1]
  let narrow = w0
  if w1 < w0
    let narrow = w1
  end
  let overlap[b] = 100*(f_hi[b+1] - f_lo[b])/narrow
  let b = b + 1
end
let overlap_pct = vecmin(overlap)
let top_mhz = f_hi[0]/1e6
let bottom_mhz = f_lo[31]/1e6
let tail_hi_ua = mean(i_hi)*1e6
let tail_lo_ua = mean(i_lo)*1e6
if failed > 0
  echo "error: $&failed runs gave no clock, no figures"
else
  echo "top_mhz = $&top_mhz"
  echo "bottom_mhz = $&bottom_mhz"
  echo "overlap_pct = $&overlap_pct"
  echo "r_min = $&r_min"
  echo "tail_lo_ua = $&tail_lo_ua"
  echo "tail_hi_ua = $&tail_hi_ua"
end
.endc
.end
