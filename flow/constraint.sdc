# ikat_ctrl constraints
set clk_period 20.0
set asynchronous [get_ports {por_n test_mode test_sel cmp_raw cmp_io_raw}]

# Define the clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Set drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# Budget the ports as a core-domain block
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $asynchronous
set_input_delay -clock clk -min 0.0 $asynchronous
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound the asynchronous inputs to one period and drop their hold and removal checks, because they
# have no clock to hold to. por_n and test_mode reach only the registers' resets, and a two-flop
# synchroniser retimes the release of each: por_n's while the counter is held, and test_mode's in
# flops whose first takes a constant. test_mode reaches the outputs only through the reset of its
# synchroniser's second flop. cmp_raw, cmp_io_raw and test_sel reach cmp_out through gates alone.
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
