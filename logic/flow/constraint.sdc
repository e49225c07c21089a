current_design adc_logic

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_load 0.08 [get_ports cal]
set_load 0.04 [get_ports {trim[*]}]

# q leaves the latch up to 3 ns after the rising edge and is captured on the falling edge
set_input_delay -clock clk -max 3.0 [get_ports q*]
set_input_delay -clock clk -min 0.2 [get_ports q*]

set_input_delay -clock clk -max 2.0 [get_ports {trim_load trim_in*}]
set_input_delay -clock clk -min 0.0 [get_ports {trim_load trim_in*}]

# rst_n is asynchronous and released through the synchroniser, so it keeps a bound and no hold check
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
