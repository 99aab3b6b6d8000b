# velsense_seq constraints

current_design velsense_seq

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Ports
# The asynchronous inputs pass through two-flop synchronisers, yet every
# input keeps a synchronous budget, so the first flop is still timed from
# the pin.
set port_delay [expr {0.2 * $clk_period}]
set inputs [all_inputs -no_clocks]
set_input_delay $port_delay -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_output_delay $port_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
