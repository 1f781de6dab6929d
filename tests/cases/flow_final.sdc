###############################################################################
# Created by write_sdc
###############################################################################
current_design pll_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref -period 2200.0000 [get_ports {ref_clock}]
create_clock -name fb -period 2200.0000 [get_ports {fb}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {fb}]\
 -group [get_clocks {ref}] -comment {Created by default}
set_propagated_clock [get_clocks {fb}]
set_propagated_clock [get_clocks {ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
