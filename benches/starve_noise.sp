OPHID starving current noise testbench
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

XI bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7 bit8 bit9 bit10 ib_dac tail vdd 0 idac

* idle pump at code 32: vprop sits on vcm through its own resistor
XP bit0 en bit0 en bit0 bit0 bit0 bit0 bit0 en ib_cp ib_vcm vprop vcm vdd 0 cp
XG vprop vcm ib_gm bit0 tail vdd 0 gm

* ring enabled at band 0, its nodes held by sources
XV tail ib_ring bit0 bit0 bit0 bit0 bit0 en clk vdd 0 vco
* tail wire, 100 um
Cwt tail 0 10f

* Stage 1 alone carries current at a held point: with n3 at vdd only its nMOS
* path conducts and with n3 at 0 only its pMOS path, so the current out of n1's
* source is one stage's nMOS or pMOS starving current.
Vn1 xv.n1 0 0.9
Vn2 xv.n2 0 0
Vn3 xv.n3 0 {vdd}
* starving current as 1 V/A
Hsense sense 0 Vn1 1
* nudges that give the starvers' transconductance from their shared gates
Inudge_n 0 ib_ring dc 0
Inudge_p 0 xv.pbias dc 0

* KLU stays off: it breaks .noise.
.option method=trap itl1=500 itl6=100
.control
set num_threads=1

* nMOS starvers, transconductance from a 1 uA nudge of ifix
op
let i0 = abs(i(Vn1))
let v0 = v(ib_ring)
set in_value = "$&i0"
set vn_value = "$&v0"
alter Inudge_n dc = 1u
op
let gm = abs((abs(i(Vn1)) - $in_value)/(v(ib_ring) - $vn_value))
set gmn_value = "$&gm"
alter Inudge_n dc = 0
let in_ua = $in_value*1e6
let gm_over_i = $gmn_value/$in_value
echo "progress: nMOS starving current $&in_ua uA, gm/I $&gm_over_i /V"
echo "starve_n_ua = $&in_ua"

* noise of the shared gate, and of the whole stage current
* Each noise run leaves a spectrum plot and then an integrated one, and their
* numbers follow the earlier plots, so the spectrum is taken as the previous plot.
noise v(ib_ring) Vsupply dec 20 10k 100meg
setplot previous
set gate_n_plot = $curplot
let rel = 0.25*onoise_spectrum^2*($gmn_value/$in_value)^2
noise v(sense) Vsupply dec 20 10k 100meg
setplot previous
set stage_n_plot = $curplot
let rel = 0.25*onoise_spectrum^2/($in_value^2)

* pMOS starvers, transconductance from a 1 uA nudge of pbias
alter Vn3 dc = 0
op
let i0 = abs(i(Vn1))
let v0 = v(xv.pbias)
set ip_value = "$&i0"
set vp_value = "$&v0"
alter Inudge_p dc = 1u
op
let gm = abs((abs(i(Vn1)) - $ip_value)/(v(xv.pbias) - $vp_value))
set gmp_value = "$&gm"
alter Inudge_p dc = 0
let ip_ua = $ip_value*1e6
let gm_over_i = $gmp_value/$ip_value
echo "progress: pMOS starving current $&ip_ua uA, gm/I $&gm_over_i /V"
echo "starve_p_ua = $&ip_ua"

noise v(xv.pbias) Vsupply dec 20 10k 100meg
setplot previous
set gate_p_plot = $curplot
let rel = 0.25*onoise_spectrum^2*($gmp_value/$ip_value)^2
noise v(sense) Vsupply dec 20 10k 100meg
setplot previous
set stage_p_plot = $curplot
let rel = 0.25*onoise_spectrum^2/($ip_value^2)

* worst from 0.1 to 10 MHz
* The row takes the part driven by the shared gates, which moves every stage
* alike. The whole stage current adds the stage's own starver and inverter,
* which belong to the ring's devices, and is printed beside it.
let f = {$gate_n_plot}.frequency
let gate_n = 10*log10({$gate_n_plot}.rel)
let stage_n = 10*log10({$stage_n_plot}.rel)
let gate_p = 10*log10({$gate_p_plot}.rel)
let stage_p = 10*log10({$stage_p_plot}.rel)
let worst = -1000
let worst_stage = -1000
let k = 0
while k < length(f)
  if abs(log10(f[k]) - 5) < 0.01 | abs(log10(f[k]) - 6) < 0.01 | abs(log10(f[k]) - 7) < 0.01
    let fk = f[k]
    let gn = gate_n[k]
    let gp = gate_p[k]
    let sn = stage_n[k]
    let sp = stage_p[k]
    echo "progress: at $&fk Hz, gate-driven nMOS $&gn, pMOS $&gp; whole stage nMOS $&sn, pMOS $&sp dB/Hz"
  end
  if abs(log10(f[k]) - 6) < 0.01
    let n_1m = gate_n[k]
    let p_1m = gate_p[k]
  end
  if f[k] >= 0.99e5 & f[k] <= 1.01e7
    if gate_n[k] > worst
      let worst = gate_n[k]
    end
    if gate_p[k] > worst
      let worst = gate_p[k]
    end
    if stage_n[k] > worst_stage
      let worst_stage = stage_n[k]
    end
    if stage_p[k] > worst_stage
      let worst_stage = stage_p[k]
    end
  end
  let k = k + 1
end
echo "starve_n_1m_dbhz = $&n_1m"
echo "starve_p_1m_dbhz = $&p_1m"
echo "starve_stage_dbhz = $&worst_stage"
if worst < -900
  let worst = 0
end
echo "starve_noise_dbhz = $&worst"
.endc
.end
