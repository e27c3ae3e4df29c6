# Sequencer constraints: 10 MHz clock on the 1.2 V supply
current_design gimslope_seq

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# The bench clock has 1 ns edges (10 to 90 %), 0.75 ns between the Liberty's
# 20 and 80 % points. Outputs drive a kit buffer ahead of each level shifter.
set data_inputs [get_ports {rst_n enable long_mode cmp}]
set_input_transition 0.75 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# Port budgets
# rst_n, enable, long_mode and cmp are asynchronous and go through two-stage
# synchronisers; the budgets below keep their paths short all the same.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
