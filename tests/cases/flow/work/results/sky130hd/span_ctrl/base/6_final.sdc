create_clock -name clk -period 8.0000 [get_ports {clk}]
set_timing_derate -early -cell_delay 0.9400
set_timing_derate -early -net_delay 0.9300
set_timing_derate -late -cell_delay 1.0450
set_timing_derate -late -net_delay 1.0800
