# almgyr_ctrl timing
current_design almgyr_ctrl

set clk_period 40.0
set io_delay   [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# en is timed as a synchronous input so that recovery and removal are checked
set_input_delay  $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# Drive and load
# The bench clock has 2 ns edges, about 1.6 ns from 10 to 90%.
set_input_transition 1.6 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
