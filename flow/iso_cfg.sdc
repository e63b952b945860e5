current_design iso_cfg

# CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORT ENVIRONMENT
set inputs [get_ports {rst_n sin shift load}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# PORT BUDGETS
# Budgets count from the registers' mean clock arrival, so that the tree's latency
# does not eat the hold margin of a neighbour's sout. rst_n is timed like the data
# inputs, which gives its release recovery and removal checks.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
