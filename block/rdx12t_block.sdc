# the registers take data at both edges of clk, so each half period is a cycle
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 0.0 -clock clk [all_inputs -no_clocks]
set_output_delay 0.0 -clock clk [all_outputs]
set_driving_cell -lib_cell rdx12t_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
