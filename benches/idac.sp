OPHID tail DAC testbench
.include ../spice/idac.spice

Vsupply vdd 0 {vdd}

* bias current from a pMOS mirror fed by a reference sink
Iref pref 0 10u
XPr pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPo ib_dac pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* data bits through two inverters each
Vb0 src0 0 0
Vb1 src1 0 0
Vb2 src2 0 0
Vb3 src3 0 0
Vb4 src4 0 0
Vb5 src5 0 0
Vb6 src6 0 0
Vb7 src7 0 0
Vb8 src8 0 0
Vb9 src9 0 0
Vb10 src10 0 0
XP0a mid0 src0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN0a mid0 src0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP0b bit0 mid0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN0b bit0 mid0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1a mid1 src1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1a mid1 src1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP1b bit1 mid1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN1b bit1 mid1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2a mid2 src2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2a mid2 src2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2b bit2 mid2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN2b bit2 mid2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3a mid3 src3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3a mid3 src3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3b bit3 mid3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN3b bit3 mid3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4a mid4 src4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4a mid4 src4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP4b bit4 mid4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4b bit4 mid4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5a mid5 src5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN5a mid5 src5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP5b bit5 mid5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN5b bit5 mid5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6a mid6 src6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN6a mid6 src6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP6b bit6 mid6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN6b bit6 mid6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7a mid7 src7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN7a mid7 src7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP7b bit7 mid7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN7b bit7 mid7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP8a mid8 src8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN8a mid8 src8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP8b bit8 mid8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN8b bit8 mid8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP9a mid9 src9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN9a mid9 src9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP9b bit9 mid9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN9b bit9 mid9 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP10a mid10 src10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN10a mid10 src10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP10b bit10 mid10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN10b bit10 mid10 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XI bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 ib_dac idac vdd 0 idac

* tail load, pMOS diode like the ring's tail input
Vtail idac tail 0
XPt tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

.option method=trap
.control
set num_threads=1
op
let high = v(vdd)
set high_value = "$&high"
setplot const
destroy all

* sweep every code, 0 to 2047
let ncode = 2048
let current = vector(ncode)
let code = 0
while code < ncode
  let rest = code
  let k = 0
  while k < 11
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let level = bit*$high_value
    set kk = "$&k"
    set lv = "$&level"
    alter vb$kk dc = $lv
    let k = k + 1
  end
  op
  let sample = -i(vtail)
  set sample_value = "$&sample"
  setplot const
  destroy all
  let current[code] = $sample_value
  if code - 256*floor(code/256) = 0
    echo "progress: code $&code"
  end
  let code = code + 1
end

* figures
let i_mid_ua = current[1024]*1e6
let i_full_ua = current[2047]*1e6
let lsb = (current[2047] - current[0])/2047
let lsb_na = lsb*1e9
let step = current[1,2047] - current[0,2046]
let dnl = step/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))

* locate the worst step, reported as the upper code of the pair
let worst_step_code = 1
let worst_dnl = 0
let k = 0
while k < 2047
  if abs(dnl[k]) > worst_dnl
    let worst_dnl = abs(dnl[k])
    let worst_step_code = k + 1
  end
  let k = k + 1
end
let worst_step_lsb = step[worst_step_code - 1]/lsb
let monotonic = 1
if vecmin(step) <= 0
  let monotonic = 0
end
let i_zero_na = current[0]*1e9
echo "progress: zero-code current $&i_zero_na nA"
echo "i_mid_ua = $&i_mid_ua"
echo "i_full_ua = $&i_full_ua"
echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "worst_step_code = $&worst_step_code"
echo "worst_step_lsb = $&worst_step_lsb"
.endc
.end
