current_design trim_ctrl

# The search runs from the tester's 25 kHz clock, but a code may be loaded with the
# microcontroller's 10 MHz clock, so every path is timed at 10 MHz.
set clk_period 100.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every port by pattern, so that new ports are constrained as they come.
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# A share of the period outside, and nothing at the early end.
set_input_delay -clock clk -max [expr {$clk_period * $io_share}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {$clk_period * $io_share}] $outputs
set_output_delay -clock clk -min 0 $outputs

# cmp leaves the latch that strobe clocks, so its budget and strobe's leave the latch
# the other 60 % of the period. rst_n keeps its recovery and removal checks.

# trim_start has no relation to clk and enters a two-flop synchroniser, so only its
# setup check is kept, as a bound on its wire.
set_false_path -hold -from [get_ports trim_start]

# 5 % on cells and nets at both ends
set_timing_derate -early 0.95
set_timing_derate -late 1.05
