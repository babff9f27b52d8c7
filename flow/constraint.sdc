current_design cal_sar

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
# The specification's 5%, early and late, on every cell and net at both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every input comes through an sg13g2_buf_1 of the analog side, and every output goes to one kit
# cell input (buf_1, buf_2 or nor2b_1) with a short route.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budgets count from the edge at the clk pin, because the comparator gate on the analog side
# is clocked from the same pin ahead of the tree.

# COMPARATOR
# The comparator is strobed on the falling edge and resolves within a few ns. Its SR output holds
# until the next strobe, and the SAR samples it on the rising edge 50 ns after the strobe.
set_input_delay -clock clk -clock_fall -max 5.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp]

# STROBE GATE
# strobe_en must be high before the falling edge opens the gate, and may fall only after the
# rising edge has closed it, so its setup counts to the fall and its hold to the rise.
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports strobe_en]
set_output_delay -clock clk -min 0.0 [get_ports strobe_en] -add_delay

# TRIM CODE
# The loops have 150 ns from a code change to the strobe and need 140 ns of it to settle within
# 0.1%, so the code must reach the switches within 10 ns of the rising edge.
set_output_delay -clock clk -max 90.0 [get_ports {code[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*]}]

# DONE
# done is a static flag, so it gets the whole period.
set_output_delay -clock clk -max 0.0 [get_ports done]
set_output_delay -clock clk -min 0.0 [get_ports done]

# ASYNCHRONOUS INPUTS
# rst_n and bias_ok each enter a two-flop synchroniser, so they have no budget against clk.
# A 10 ns bound without hold keeps their routes short while the synchroniser takes the timing.
set_input_delay -clock clk 0.0 [get_ports {rst_n bias_ok}]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports {rst_n bias_ok}]
set_false_path -hold -from [get_ports {rst_n bias_ok}]
