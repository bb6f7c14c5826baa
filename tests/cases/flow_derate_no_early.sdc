create_clock -name clk_fast -period 20.0000 [get_ports {clk_fast}]
set_timing_derate -late 1.0500
