set_timing_derate -early 0.9500 -cell_delay
set_timing_derate -late 1.0500 -cell_delay
