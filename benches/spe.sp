OPHID static phase error of the PFD and converter
.include ../spice/bias.spice
.include ../spice/pfd.spice
.include ../spice/cp.spice
.include ../spice/t2d.spice

* kit buffers, copied from the sky130_fd_sc_hd netlist
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X9 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

Vsupply vdd 0 {vdd}

* reference and feedback at 50 MHz
* Both come from one time ramp through the same comparator shape, so that fb differs
* from ref only by the skew held on node skew (1 V = 100 ps, positive: fb late).
* ref rises at 2 ns + k * 20 ns.
Vramp ramp 0 PULSE(-4 4 1.6n 0.8n 0.8n 9.2n 20n)
Bref refsrc 0 V = v(vdd)*0.5*(1 + tanh(v(ramp)/0.3))
Bfb fbsrc 0 V = v(vdd)*0.5*(1 + tanh((v(ramp) - v(skew))/0.3))
Xbref refsrc 0 0 vdd vdd ref sky130_fd_sc_hd__buf_4
Xbfb fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_4

* ring clock at 600 MHz (N = 12), leading ref by 300 ps as the divider's delay does in lock
Vclk clksrc 0 PULSE(0 {vdd} 1.55n 300p 300p 0.533333n 1.666667n)
Xbclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* step the skew toward the flip after each conversion
* The converter's sign is read 18 ns after each ref edge, after the close, and the skew moves
* by the cycle's step against it: down after up, up after dn, as the loop's relay does.
* The steps halve from 64 ps to 1 ps, so from 0 the skew reaches any odd picosecond within
* +-127 ps in seven cycles, and then dithers by 1 ps across the flip in both directions.
Vstep step 0 PWL(0 0 27n 0 27.1n 0.64 47n 0.64 47.1n 0.32 67n 0.32 67.1n 0.16
+ 87n 0.16 87.1n 0.08 107n 0.08 107.1n 0.04 127n 0.04 127.1n 0.02 147n 0.02 147.1n 0.01)
Vstrobe strobe 0 PULSE(0 1 20n 100p 100p 400p 20n)
* 2 mA per volt of step for the strobe's 0.5 ns into 1 pF moves the skew by one step
Bmove 0 skew I = 2m*v(step)*v(strobe)*tanh((0.5*v(vdd) - v(sign))/0.1)
Cskew skew 0 1p
Rskew skew 0 1e12

* hold the time step near 2.5 ps from 100 ps before each ref edge until the arbiter has decided
* The default step control took 40 to 60 ps steps across these edges and moved the flip by
* up to 10 ps between runs. A sine of 14 ps period on a separate capacitor, switched on only
* in these windows, makes the truncation-error control take short steps there alone.
Vwin win 0 PULSE(0 1 21.9n 20p 20p 960p 20n)
Bpace pace 0 V = v(win)*sin(6.283185307*time/14p)
Cpace pace 0 1p

* static controls
Vlo losrc 0 0
Xblo losrc 0 0 vdd vdd lo sky130_fd_sc_hd__buf_1
Vhi hisrc 0 {vdd}
Xbhi hisrc 0 0 vdd vdd hi sky130_fd_sc_hd__buf_1
* converter cleared for the first reference cycle
Vclr clrsrc 0 PWL(0 {vdd} 12n {vdd} 12.1n 0)
Xbclr clrsrc 0 0 vdd vdd t2d_clr sky130_fd_sc_hd__buf_1

* shared bias block, as in the chip
XB hi ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias
* diode loads on the outputs whose blocks are left out
* 2/1 um as in the bias testbench, three times as wide on ib_ring for its 30 uA
XLgm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLring ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PFD and pump at the loop code 38
XPFD ref fb lo lo lo up upb dn dnb vdd 0 pfd
XCP up upb dn dnb lo hi hi lo lo hi ib_cp ib_vcm vprop vcm vdd 0 cp

* converter at N = 12 and m = 15
XT up dn clk ref hi hi lo hi hi hi hi lo lo t2d_clr ib_t2d
+ cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9 sign ovr vdd 0 t2d

* wire loads as in the whole PLL
Cwclk clk 0 15f
Cwfb fb 0 8f
Cwref ref 0 8f
Cwup up 0 6f
Cwdn dn 0 6f
Cwupb upb 0 4f
Cwdnb dnb 0 4f
Cwvprop vprop 0 5f
Cwvcm vcm 0 5f
* converter outputs, 5 fF each to the logic
Clcnt0 cnt0 0 5f
Clcnt1 cnt1 0 5f
Clcnt2 cnt2 0 5f
Clcnt3 cnt3 0 5f
Clcnt4 cnt4 0 5f
Clcnt5 cnt5 0 5f
Clcnt6 cnt6 0 5f
Clcnt7 cnt7 0 5f
Clcnt8 cnt8 0 5f
Clcnt9 cnt9 0 5f
Clsign sign 0 5f
Clovr ovr 0 5f

.option method=trap
.save v(vdd) v(ref) v(fb) v(up) v(dn) v(sign) v(ovr) v(skew) v(strobe) v(step)
+ v(cnt0) v(cnt1) v(cnt2) v(cnt3)
.control
set num_threads=1
tran 100p 242n
let vh = 0.5*mean(v(vdd))

* read each cycle: skew at its ref edge, result 1 ns before the next edge
* Cycle 0 runs under clr. Cycles 1 to 7 halve the step, 8 to 11 dither by 1 ps.
let ncycle = 12
let dither_from = 8
let skew_ps = vector(ncycle)
let pin_ps = vector(ncycle)
let read_up = vector(ncycle)
let bad = 0
let k = 1
while k lt ncycle
  let tk = 2n + 20n*k
  let tr = tk + 19n
  let ta = tk - 0.5n
  let tb = tk + 0.5n
  let s_k = 1e9
  meas tran s_k find v(skew) at=$&tk
  let tref_k = -1
  meas tran tref_k when v(ref)=$&vh rise=1 from=$&ta to=$&tb
  let tfb_k = -1
  meas tran tfb_k when v(fb)=$&vh rise=1 from=$&ta to=$&tb
  let sr_k = -1
  meas tran sr_k find v(sign) at=$&tr
  let o_k = -1
  meas tran o_k find v(ovr) at=$&tr
  let c_k = -1
  meas tran c_k find v(cnt0) at=$&tr
  let bad = bad + (s_k gt 1e8) + (tref_k lt 0) + (tfb_k lt 0)
  let bad = bad + (sr_k lt -0.5) + (o_k lt -0.5) + (c_k lt -0.5)
  let skew_ps[k] = 100*s_k
  let pin_ps[k] = 1e12*(tfb_k - tref_k)
  let read_up[k] = sr_k gt vh
  let sk = skew_ps[k]
  let pk = pin_ps[k]
  let uk = read_up[k]
  let ok = o_k gt vh
  let ck = c_k gt vh
  echo "progress: cycle $&k skew $&sk ps, $&pk ps at the pfd, sign $&uk ovr $&ok cnt0 $&ck"
  let k = k + 1
end

* check that each move followed the result that the logic reads
* A move lands within 0.1% of its step, and the offset is read at the pins, so allow 1%.
let k = 1
while k lt ncycle - 1
  let tk = 2n + 20n*k
  let ts = tk + 19n
  let st_k = -1
  meas tran st_k find v(step) at=$&ts
  let bad = bad + (st_k lt -0.5)
  let expect = skew_ps[k] + 100*st_k*(1 - 2*read_up[k])
  let bad = bad + (abs(skew_ps[k + 1] - expect) gt (st_k + 0.02))
  let k = k + 1
end

* bracket the flip at the pfd pins: lowest skew read up, highest read dn
let min_up = 1e6
let max_dn = -1e6
let flips = 0
let k = 1
while k lt ncycle
  if read_up[k] gt 0.5
    let min_up = (min_up + pin_ps[k] - abs(min_up - pin_ps[k]))/2
  else
    let max_dn = (max_dn + pin_ps[k] + abs(max_dn - pin_ps[k]))/2
  end
  if k gt dither_from
    let flips = flips + (read_up[k] ne read_up[k - 1])
  end
  let k = k + 1
end

* print the flip only if the sign flipped while dithering
echo "flips = $&flips"
if bad gt 0
  echo "error: $&bad failed reads or moves, no offset"
else
  if flips lt 1
    echo "error: the sign never flipped within +-127 ps, no offset"
  else
    let offset_ps = (min_up + max_dn)/2
    let bracket_ps = min_up - max_dn
    echo "offset_ps = $&offset_ps"
    echo "bracket_ps = $&bracket_ps"
  end
end
.endc
.end
