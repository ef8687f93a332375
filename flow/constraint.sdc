current_design trim_search

source /opt/signoff/sdc.tcl

# the platform passes a period to synthesis only from a line of exactly this form
set clk_period 5.0
create_clock -name clock -period $clk_period [get_ports clock]

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

# tester pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port delays, from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clock]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
