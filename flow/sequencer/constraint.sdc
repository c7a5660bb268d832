# Sequencer constraints

set clk_period 25.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Drivers and loads
# Each control line drives two gates of the channel's line drivers and their
# wire, and hit drives the pin buffer, about 10 fF in each case.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Output budgets
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Asynchronous inputs
# disc and rst_n have no clock. Each keeps a 2 ns bound from its pin to its
# synchroniser and loses its hold check. The zero input delay
# only puts them in the clock's frame, so that rst_n's path through the line
# gates to the outputs is timed like any other.
set asynchronous_inputs [get_ports {disc rst_n}]
set_input_delay -clock clk 0.0 $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs -to [all_registers]
set_false_path -hold -from $asynchronous_inputs
