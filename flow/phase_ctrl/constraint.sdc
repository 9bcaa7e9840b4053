current_design phase_ctrl

create_clock -name clk -period 20.0 [get_ports clk]
set_input_delay 4.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 4.0 -clock clk [all_outputs]

# 5 % on every delay, against the spread the corners' Liberty leaves out
set_timing_derate -early 0.95
set_timing_derate -late 1.05
