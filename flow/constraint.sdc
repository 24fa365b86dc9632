# kr_ctrl at 10 MHz

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Ports
set synchronous_inputs [get_ports {rst_n start lit gain[*]}]
set all_data_inputs [get_ports {rst_n start lit gain[*] cmp}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $all_data_inputs
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# Port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# rst_n asserts asynchronously, but its release must come synchronous to clk from the chip's reset
# synchroniser, so it is budgeted like the other inputs and its recovery and removal stay timed.
set_input_delay {*}$outside -max 20 $synchronous_inputs
set_input_delay {*}$outside -min 0 $synchronous_inputs
set_output_delay {*}$outside -max 20 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# cmp comes from the comparator at any phase of clk and only feeds the synchroniser's first stage.
# It counts from the ideal edge, a max delay bounds the wire to that stage, and the hold check is
# dropped because the synchroniser resolves a sample taken during the change.
set_input_delay 0 -clock clk [get_ports cmp]
set_max_delay 2 -ignore_clock_latency -from [get_ports cmp]
set_false_path -hold -from [get_ports cmp]
