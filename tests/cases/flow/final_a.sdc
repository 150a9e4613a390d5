###############################################################################
# Created by write_sdc
###############################################################################
current_design armorlane_tx
create_clock -name ck250 -period 4.0000 [get_ports {ck250}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
