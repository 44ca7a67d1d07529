OPHID tail current noise testbench
.include ../spice/bias.spice
.include ../spice/idac.spice
.include ../spice/gm.spice
.include ../spice/cp.spice
.include ../spice/vco.spice

Vsupply vdd 0 dc {vdd} ac 1

* enable and data bits through two inverters each, mid-code 1024
Ven en_src 0 {vdd}
XPena en_mid en_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNena en_mid en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPenb en en_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNenb en en_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit0 bit0_src 0 0
XPbit0a bit0_mid bit0_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit0a bit0_mid bit0_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit0b bit0 bit0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit0b bit0 bit0_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit1 bit1_src 0 0
XPbit1a bit1_mid bit1_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit1a bit1_mid bit1_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit1b bit1 bit1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit1b bit1 bit1_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit2 bit2_src 0 0
XPbit2a bit2_mid bit2_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit2a bit2_mid bit2_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit2b bit2 bit2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit2b bit2 bit2_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit3 bit3_src 0 0
XPbit3a bit3_mid bit3_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit3a bit3_mid bit3_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit3b bit3 bit3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit3b bit3 bit3_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit4 bit4_src 0 0
XPbit4a bit4_mid bit4_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit4a bit4_mid bit4_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit4b bit4 bit4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit4b bit4 bit4_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit5 bit5_src 0 0
XPbit5a bit5_mid bit5_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit5a bit5_mid bit5_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit5b bit5 bit5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit5b bit5 bit5_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit6 bit6_src 0 0
XPbit6a bit6_mid bit6_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit6a bit6_mid bit6_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit6b bit6 bit6_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit6b bit6 bit6_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit7 bit7_src 0 0
XPbit7a bit7_mid bit7_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit7a bit7_mid bit7_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit7b bit7 bit7_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit7b bit7 bit7_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit8 bit8_src 0 0
XPbit8a bit8_mid bit8_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit8a bit8_mid bit8_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit8b bit8 bit8_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit8b bit8 bit8_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit9 bit9_src 0 0
XPbit9a bit9_mid bit9_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit9a bit9_mid bit9_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit9b bit9 bit9_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit9b bit9 bit9_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Vbit10 bit10_src 0 {vdd}
XPbit10a bit10_mid bit10_src vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit10a bit10_mid bit10_src 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPbit10b bit10 bit10_mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNbit10b bit10 bit10_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

XB en ib_cp ib_gm ib_dac ib_t2d ib_vcm ib_ring vdd 0 bias
* receiver of the t2d's share
XLib_t2d ib_t2d ib_t2d 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XI bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 ib_dac tail_in vdd 0 idac

* idle pump at code 32: vprop sits on vcm through its own resistor
XP bit0 en bit0 en bit0 bit0 bit0 bit0 bit0 en ib_cp ib_vcm vprop vcm vdd 0 cp
XG vprop vcm ib_gm bit0 tail_in vdd 0 gm

* tail load, the stopped ring's tail input
* The ammeter and its 1 V/A sense are measurement only. Every device here is a 1.8 V
* one, because a fully-on g5v0d10v5 switch reads negative thermal noise in .noise.
Vtail tail_in tail 0
Hsense sense 0 Vtail 1
XV tail ib_ring bit0 bit0 bit0 bit0 en bit0 clk vdd 0 vco
* tail wire, 100 um
Cwt tail 0 10f

.option method=trap itl1=500 itl6=100
.control
set num_threads=1

* tail current at the corner
op
let itail = -i(Vtail)
set itail_value = "$&itail"
let itail_ua = itail*1e6
echo "progress: tail current $&itail_ua uA"
echo "tail_current_ua = $&itail_ua"

* relative current noise of the tail
noise v(sense) Vsupply dec 20 10k 100meg
setplot noise1
let si = onoise_spectrum^2
let rel = si/($itail_value^2)
let rel_db = 10*log10(rel)
let scaled_db = 10*log10(0.25*rel)
let f = frequency
let worst = -1000
let rel_100k = 1000
let rel_1m = 1000
let rel_10m = 1000
let k = 0
while k < length(f)
  if abs(log10(f[k]) - 5) < 0.01
    let rel_100k = rel_db[k]
  end
  if abs(log10(f[k]) - 6) < 0.01
    let rel_1m = rel_db[k]
  end
  if abs(log10(f[k]) - 7) < 0.01
    let rel_10m = rel_db[k]
  end
  if f[k] >= 0.99e5 & f[k] <= 1.01e7
    if scaled_db[k] > worst
      let worst = scaled_db[k]
    end
  end
  let k = k + 1
end
let s_100k = rel_100k + 10*log10(0.25)
let s_1m = rel_1m + 10*log10(0.25)
let s_10m = rel_10m + 10*log10(0.25)
echo "progress: Si/I^2 at 0.1, 1, 10 MHz is $&rel_100k, $&rel_1m, $&rel_10m dB/Hz"
echo "tail_rel_100k_dbhz = $&s_100k"
echo "tail_rel_1m_dbhz = $&s_1m"
echo "tail_rel_10m_dbhz = $&s_10m"
if worst < -900
  let worst = 0
end
echo "tail_noise_dbhz = $&worst"
let tail_noise_limit_dbhz = -150
echo "tail_noise_limit_dbhz = $&tail_noise_limit_dbhz"
.endc
.end
