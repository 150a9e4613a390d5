# derates written apart for cells and nets, the nets' narrower
create_clock -name ck250 -period 4.0000 [get_ports {ck250}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -early 0.9700
set_timing_derate -net_delay -late 1.0300
