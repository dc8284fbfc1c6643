set period 714

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# clkgen drives every input from the always-on rail and latches the mode outputs
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_load 0.01 [all_outputs]

# dec settles between e3 and e4, well within 100 ns of the rising edge
set_input_delay -clock clk -max 100 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
