current_design channel_logic

create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# en and rst_n are asynchronous to the bench clock and enter through the clock gate's latch and the reset flops
set_false_path -from [get_ports {en rst_n}]

# the trim code is static until a start-up search drives the decoder from flops on clk
set_false_path -from [get_ports {trim[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_output_delay 5 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
