# Global routing layers and their capacity
# met1 and met2 also carry the cells' pins and rails, so less of them is offered and long routes go up to met3 and
# met4, where detailed routing finds room.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.3
set_global_routing_layer_adjustment met3-met5 0.2
set_routing_layers -clock met3-met5
set_routing_layers -signal met1-met5
