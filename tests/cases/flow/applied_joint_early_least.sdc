current_design rct_ctrl
set_timing_derate -late 1.0500
set_timing_derate -early 0.9600
