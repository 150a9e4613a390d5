# Slice global routing layers and their capacity
# As the tops' (flow/fastroute.tcl), with met5 left to the receive top.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-met4 0.2
set_routing_layers -clock met3-met4
set_routing_layers -signal met1-met4
