# calctl: 1 MHz calibration clock
current_design calctl

set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the level shifters and the pins
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs

# cmp moves only after the strobe has passed lsup, the comparator and lsdown,
# tens of ns after the edge. gain, bias_ok and rst_n are asynchronous and reach
# synchronisers or reset pins, so their early bound is nominal.
set_input_delay -clock clk -min [expr {0.01 * $clk_period}] $inputs

# outputs into the level shifters up to the switches
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
