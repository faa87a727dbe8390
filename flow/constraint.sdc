# Self-test sequencer constraints

source /opt/signoff/sdc.tcl

# Tester clock
# The tester runs the sequence at 1 MHz, so the period is 1000 ns.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
# 0.2 ns covers the tester clock's jitter, and 0.05 ns of hold the tree's spread.
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load
# 0.5 ns is slower than the tester's drivers and the discriminator's output inverter.
set_input_transition 0.5 [all_inputs]
# 10 fF is an sg13g2_inv_1 in inject, or a status line's buffer, with its wire.
set_load 0.01 [all_outputs]

# Input budget
# 10% of the period (100 ns) is left outside the block for the tester's and the
# channel's wiring. It also gives both asynchronous inputs a clock, as check_setup wants.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.1 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs

# Output budget
# 20% of the period (200 ns) is left for the tester's strobe of the status bits.
# The injection steps last 16 us, so the same budget serves inj_small and inj_big.
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Asynchronous clear
# test_en's release is retimed by enable_sync, so recovery against clk is replaced by
# a bound of 5% of the period past the input budget, and removal is not checked.
set_max_delay -ignore_clock_latency [expr {0.15 * $clk_period}] -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]

# Asynchronous hit
# hit enters the two-stage synchroniser hit_sync, so setup is replaced by the same
# bound, which holds the detection at two clocks, and hold is not checked.
set_max_delay -ignore_clock_latency [expr {0.15 * $clk_period}] -from [get_ports hit]
set_false_path -hold -from [get_ports hit]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
