# Controller constraints
source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {en bias_good dout}]
set_load 0.02 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Comparator decision
# D is valid from 1.5 ns after p1 rises until the next p1 rises. CLKD comes at least 2.45 ns
# before that p1 (clock_clkd_before_p2_fall) and is taken as at most 3 ns before it, so D moves
# between 2.45 and 4.5 ns after each CLKD edge.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.5 [get_ports dout]
set_input_delay {*}$outside -min 2.0 [get_ports dout]

# Analog switch controls
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Enable and bias good
# EN and the bias core's bias-good flag are asynchronous and only clear the reset synchronizer,
# whose release is retimed by two registers. They carry no clock, and their delay is bounded instead.
set_input_delay 0.0 [get_ports {en bias_good}]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {en bias_good}]
# The clear has no hold relation to clk.
set_false_path -hold -from [get_ports {en bias_good}]
