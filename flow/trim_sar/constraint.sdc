# trim_sar: 50 MHz calibration clock, 5 % derate
current_design trim_sar

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ports
set inputs [get_ports {rst_n cal_start q_high t1 t2 t3 t4}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
# 20 fF: the library's unit is pF
set_load 0.02 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budgets count from the mean clock arrival at the registers once the tree is built. All
# inputs, the reset's release included, come from logic on the same clock.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
