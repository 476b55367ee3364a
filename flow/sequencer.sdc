#==============================================================================
# sequencer.sdc    Clock and port constraints of the sequencer
#==============================================================================

#------------------------------------------------------------------------------
# Clock
#------------------------------------------------------------------------------

create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

# Drive, and one driver cell's input on each output
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Outputs
# Every output moves at one clock edge or the other, and the drivers break
# one switch 10 ns before they make the next. Each output must settle within
# 5 ns of its edge, so that two outputs of one edge never land more than half
# the drivers' margin apart.
set output_budget 5
set_output_delay -max [expr {1000 - $output_budget}] -clock clk [all_outputs]
set_output_delay -max [expr {1000 - $output_budget}] -clock clk -clock_fall -add_delay [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [all_outputs]

# Reset
# rst_n comes from power-on logic with no phase to clk and is released
# through the two-flop synchroniser. Its recovery check is therefore replaced
# by a 10 ns bound on the wire, and its removal check is dropped.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Loop code
# tc is a static pin with no phase to clk and passes two flops before it is
# latched, so no path from it is timed.
set_false_path -from [get_ports {tc[*]}]
