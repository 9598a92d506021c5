current_design mdiv_cal

# 1 MHz logic clock
create_clock -name clk -period 1000 [get_ports clk]

# propagated once the tree is built
if {[info exists ::clock_tree_built]} {
  set_propagated_clock [all_clocks]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
# every output drives one kit inverter and at most one buffer on VDDL, 10 fF with the wire
set_load 0.010 [all_outputs]

# inputs
set_input_delay -clock clk -max 200 [get_ports {cal_en rst_n}]
set_input_delay -clock clk -min 0 [get_ports {cal_en rst_n}]

# cmp comes from the comparator's sr latch, which decides on the falling edge and is
# given 100 ns to settle
set_input_delay -clock clk -clock_fall -max 100 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# rst_n asserts asynchronously and its release is synchronised inside, so its
# paths keep the setup and recovery bound above but no hold or removal check
set_false_path -hold -from [get_ports rst_n]

# outputs to the level shifters and the latch clock gate
set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
