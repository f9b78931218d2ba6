# griva_ctrl: one 50 MHz clock, ports at a fifth of the period
source /opt/signoff/sdc.tcl

set period 20.0
set port_delay [expr {$period / 5}]

create_clock -name clk -period $period [get_ports clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Before the tree this is "-clock clk". Once ::clock_tree_built is set, it adds the register
# nearest the mean clock arrival as -reference_pin, so the budgets follow the tree.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $port_delay [all_inputs -no_clocks]
set_output_delay {*}$outside $port_delay [all_outputs]
