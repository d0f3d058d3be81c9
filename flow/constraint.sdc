current_design sequencer

# 2 MHz conversion clock
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# the SAR comparator decides in p2, within 50 ns of the falling edge
set_input_delay -clock clk -clock_fall -max 50.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports cmp]

# the loop comparator decides in p1, within 50 ns of the rising edge
set_input_delay -clock clk -max 50.0 [get_ports v]
set_input_delay -clock clk -min 2.0 [get_ports v]

# reset released asynchronously by the chip, timed against the rising edge
set_input_delay -clock clk 10.0 [get_ports rst_n]

# controls drive the analog switch drivers, word outputs a register outside
set_output_delay -clock clk 20.0 [all_outputs]
set_load 0.02 [all_outputs]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
