# no net derate
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
