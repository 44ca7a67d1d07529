# OPHID logic constraints

current_design ophid_logic

# Reference clock
set period 20.0
create_clock -name ref -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks ref]
set_clock_uncertainty -hold 0.05 [get_clocks ref]
set_clock_transition 0.15 [get_clocks ref]

# Derates, early and late, on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Port groups
set converter_inputs [get_ports {cnt[*] sign ovr}]
set bus_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set block_outputs [get_ports {dac[*] band[*] icp[*] ratio[*] n[*] sel[*] oe sync pfd_clr t2d_clr cal
    ring_en bias_en hold_up hold_dn gm_fast locked lol word[*]}]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $converter_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs
set_load 0.02 [all_outputs]

# The converter latches its result by 0.75 Tref and clears the count 2 ns after the next edge
set_input_delay -clock ref -max [expr {0.75 * $period}] $converter_inputs
set_input_delay -clock ref -min 2.0 $converter_inputs

# Bus and reset from logic on ref, half a period each way
set_input_delay -clock ref -max [expr {0.5 * $period}] $bus_inputs
set_input_delay -clock ref -min 0.0 $bus_inputs
set_output_delay -clock ref -max [expr {0.5 * $period}] $bus_outputs
set_output_delay -clock ref -min 0.0 $bus_outputs

# Codes and controls settle before the falling edge of ref, where the converter's window opens
set_output_delay -clock ref -max [expr {0.5 * $period}] $block_outputs
set_output_delay -clock ref -min 0.0 $block_outputs
