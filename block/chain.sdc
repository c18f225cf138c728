# Chain block constraints, valid at the slow corner

current_design chain

set clk_period 10.0
set io_delay 2.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Functional mode. The scan strobes stay low while clk runs; scan shift, capture and update are
# timed by the chain bench, not here.
set_case_analysis 0 [get_ports {sca scb capture update}]

set_input_delay $io_delay -clock clk [get_ports {din load scan_in}]
set_output_delay $io_delay -clock clk [get_ports {dout scan_out}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {din load scan_in sca scb capture update}]
set_load 0.01 [get_ports {dout scan_out}]

# SYNCGEN pulses
# synca and syncb carry the SYNCGEN_X1 pulses, which are not data of the clk domain, so they get no output
# delay. Their pulse timing is measured on the routed parasitics by syncgen_leaf.py, which takes this load as
# the far sink.
set_load 0.01 [get_ports {synca syncb}]
