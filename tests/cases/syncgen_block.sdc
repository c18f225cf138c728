create_clock -name clk -period 4.0000 [get_ports {clk}]
set_clock_transition 0.1000 [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {synca}]
set_load -pin_load 0.0100 [get_ports {syncb}]
