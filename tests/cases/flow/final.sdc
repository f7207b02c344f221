###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_digital
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {data[0]}]
set_max_delay\
    -ignore_clock_latency\
    -from [get_ports {rst_n}] 2.0000
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_timing_derate -early -cell_delay 0.9000 [get_cells {prbs.state[0]$_DFFE_PN0P_}]
set_load -pin_load 0.0200 [get_ports {word_valid}]
