current_design rotep_ctrl

create_clock -name clk -period 163.4 [get_ports CLK]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs
set_input_delay 30 -clock clk $inputs
set_output_delay 30 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
