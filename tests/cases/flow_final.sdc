create_clock -name ck250 -period 4.0000 [get_ports {ck250_i}]
set_propagated_clock [get_clocks {ck250}]
set_output_delay 0.8000 -clock [get_clocks {ck250}] -add_delay [get_ports {word_o[0]}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
