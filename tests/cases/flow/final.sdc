current_design cal_sar
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {bias_ok}]\
           [get_ports {rst_n}]] 10.0000
set_load -pin_load 0.0100 [get_ports {done}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
