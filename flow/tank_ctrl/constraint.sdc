current_design tank_ctrl

set period 41.667
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set inputs [list [get_ports rst_n] [get_ports enable] [get_ports code_load] [get_ports {code_in[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -clock clk -max 8.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# outputs drive the kit buffers ahead of the oscillator's pins
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max 8.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
