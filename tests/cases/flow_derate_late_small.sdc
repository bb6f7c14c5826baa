set_timing_derate -late 1.0300
set_timing_derate -early 0.9500
