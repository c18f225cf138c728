# Chain block constraints, valid at the slow corner

current_design chain

set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports {din load rst_n}]
set_output_delay $io_delay -clock clk [get_ports dout]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {din load rst_n}]
set_load 0.01 [get_ports dout]
