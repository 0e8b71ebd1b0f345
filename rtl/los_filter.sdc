current_design los_filter

create_clock -name clk -period 20.0 [get_ports clk]

# los_raw, rst_n and en are asynchronous to clk. Each one reaches a register that resolves it:
# los_raw the first synchroniser stage, and on a release of rst_n or en every other register
# reloads the value that it already holds.
set_false_path -from [get_ports {los_raw rst_n en}]
set_input_delay 0 -clock clk [get_ports {los_raw rst_n en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {los_raw rst_n en}]

set_output_delay 4.0 -clock clk [get_ports los]
set_load 0.01 [get_ports los]

# 5 % on every delay, early paths faster and late paths slower
set_timing_derate -early 0.95
set_timing_derate -late 1.05
