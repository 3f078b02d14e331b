# Conversion control constraints

set period 10.0
set io_share 0.2

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Row inputs from the sensor's row logic
set row_inputs [get_ports {rst_n row_start frame_start}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $row_inputs
set_input_delay -max [expr {$period * $io_share}] -clock clk $row_inputs
set_input_delay -min 0.0 -clock clk $row_inputs

# Comparator input
# comp flips at any time and only enters the two-flop synchroniser, so no clock launches it and its
# hold check is dropped. Its delay to the first flop still shifts the rounding phase, whose smallest
# margin is 3.1 ns, so the path is bounded to 1 ns instead of being cut. The zero input delay only
# gives the bound a start point.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports comp]
set_input_delay 0.0 -clock clk [get_ports comp]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports comp]
set_false_path -hold -from [get_ports comp]

# Outputs to the channel's kit buffers
set_load 0.01 [all_outputs]
set_output_delay -max [expr {$period * $io_share}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
