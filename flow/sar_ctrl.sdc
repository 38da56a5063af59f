current_design sar_ctrl

set clk_period 390.625
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.2 [get_clocks clk]

# read again once the tree is built (post-tree repair and the corner timing)
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the comparator settles 20 ns after a latch edge of either polarity
set_input_delay -clock clk -max 20 [get_ports CMP]
set_input_delay -clock clk -min 1 [get_ports CMP]
set_input_delay -clock clk -clock_fall -max 20 -add_delay [get_ports CMP]
set_input_delay -clock clk -clock_fall -min 1 -add_delay [get_ports CMP]

# PD is asynchronous: its release is synchronised inside, and no other flop changes until
# the synchroniser lets the count go (lat_fall does, but it only masks lat_rise, which stays
# cleared), so only the spread of the reset tree is bounded
set_max_delay 20 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
