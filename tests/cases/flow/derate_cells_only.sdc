current_design cal_sar
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -late 1.1000 [get_cells {done$_DFFE_PN0P_}]
