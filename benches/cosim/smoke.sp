OPHID logic d_cosim smoke test

* Reference and reset
vref ref 0 pulse(0 1.8 10n 50p 50p 9.95n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.05n 1.8)

* Converter result: count 3, up first until 240 ns, ovr from 400 to 440 ns
vc0 cnt0 0 1.8
vc1 cnt1 0 1.8
vc2 cnt2 0 0
vc3 cnt3 0 0
vc4 cnt4 0 0
vc5 cnt5 0 0
vc6 cnt6 0 0
vc7 cnt7 0 0
vc8 cnt8 0 0
vc9 cnt9 0 0
vsign sign 0 pwl(0 1.8 240n 1.8 240.05n 0)
vovr ovr 0 pwl(0 0 400n 0 400.05n 1.8 440n 1.8 440.05n 0)

* To the logic
* The vector is listed from its top bit down: d_cosim binds the first node to din[13].
ain [ovr sign cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 rst_n ref]
+ [d_ovr d_sign d_cnt9 d_cnt8 d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_rst_n d_ref] to_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

* Logic
alogic [d_ovr d_sign d_cnt9 d_cnt8 d_cnt7 d_cnt6 d_cnt5 d_cnt4 d_cnt3 d_cnt2 d_cnt1 d_cnt0 d_rst_n d_ref]
+ [d_spare1 d_spare0 d_lol d_locked d_gm_fast d_hold_dn d_hold_up d_oe d_sel1 d_sel0 d_bias_en d_ring_en d_pfd_clr d_t2d_clr d_cal d_sync
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_band4 d_band3 d_band2 d_band1 d_band0
+  d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] null ophid
.model ophid d_cosim simulation="ivlng" sim_args=["build/cosim/smoke.vvp"] delay=10p

* From the logic
aout [d_spare1 d_spare0 d_lol d_locked d_gm_fast d_hold_dn d_hold_up d_oe d_sel1 d_sel0 d_bias_en d_ring_en d_pfd_clr d_t2d_clr d_cal d_sync
+  d_n4 d_n3 d_n2 d_n1 d_n0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_icp5 d_icp4 d_icp3 d_icp2 d_icp1 d_icp0 d_band4 d_band3 d_band2 d_band1 d_band0
+  d_dac10 d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0]
+ [spare1 spare0 lol locked gm_fast hold_dn hold_up oe sel1 sel0 bias_en ring_en pfd_clr t2d_clr cal sync
+  n4 n3 n2 n1 n0 ratio4 ratio3 ratio2 ratio1 ratio0
+  icp5 icp4 icp3 icp2 icp1 icp0 band4 band3 band2 band1 band0
+  dac10 dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0] from_logic
.model from_logic dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)

.options method=trap

.control
set num_threads=1
tran 0.1n 600n

* Read the bus back
let last = length(time) - 1
let dac_final = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10
  let dac_final = dac_final + weight * (v(dac$bit)[last] gt 0.9)
  let weight = 2 * weight
end
let n_final = 0
let weight = 1
foreach bit 0 1 2 3 4
  let n_final = n_final + weight * (v(n$bit)[last] gt 0.9)
  let weight = 2 * weight
end
let flags_final = 0
let weight = 1
foreach name hold_up hold_dn gm_fast spare0 spare1
  let flags_final = flags_final + weight * (v($name)[last] gt 0.9)
  let weight = 2 * weight
end
echo "n_final = $&n_final"
echo "dac_final = $&dac_final"
echo "flags_final = $&flags_final"

* Check against the hand count from 1000 with d at one step throughout
* 6 cycles of +(3 + 1), 2 of -(7 + 1) and 16 of -(3 + 1)
if dac_final = 944 & n_final = 24 & flags_final = 0
  echo "smoke: pass"
else
  echo "smoke: FAIL, expected dac_final = 944, n_final = 24, flags_final = 0"
end
.endc

.end
