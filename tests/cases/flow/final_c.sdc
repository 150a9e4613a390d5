###############################################################################
# Created by write_sdc
###############################################################################
current_design armorlane_rx_wire
create_clock -name ck250 -period 4.0000 [get_ports {ck250}]
create_clock -name ck125 -period 8.0000 [get_ports {ck125}]
set_timing_derate -early 0.9600
set_timing_derate -late 1.0400
