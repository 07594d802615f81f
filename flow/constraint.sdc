# am_seq timing constraints
# The product clock is 1 MHz; the flow times it at 50 MHz (20 ns) to show margin.
current_design am_seq

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# propagated latency once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: driven by a buffer, the level shifters' input as load
set pins [list [get_ports PD] [get_ports HOLD] [get_ports {EN[*]}]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $pins [list [get_ports RST_N] [get_ports CLK]]]
set_load 0.010 [all_outputs]

# reset: asserted at any time, released at 20% of the period after the clock edge
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports RST_N]
set_input_delay -min 0.5 -clock clk [get_ports RST_N]

# PD, HOLD and EN are asynchronous static pins that enter through two flops: a bound on the
# wire to the first flop, and no hold check (the zero input delay only gives the timer a clock)
set_input_delay 0.0 -clock clk $pins
set_max_delay [expr {0.25 * $clk_period}] -ignore_clock_latency -from $pins
set_false_path -hold -from $pins

# outputs to the level shifters at 20% of the period
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_max_fanout 8 [current_design]
set_max_transition 1.0 [current_design]
