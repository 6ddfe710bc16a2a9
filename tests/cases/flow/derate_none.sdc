create_clock -name clk -period 8.0000 [get_ports {clk}]
