# the block has no register yet, so its paths are timed port to port on a virtual clock
create_clock -name vclk -period 10.0
set_input_delay 0.0 -clock vclk [all_inputs]
set_output_delay 0.0 -clock vclk [all_outputs]
set_driving_cell -lib_cell rdx12t_inv_1 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
