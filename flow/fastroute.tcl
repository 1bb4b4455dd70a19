# ------------------------------------------------------------------------
# fastroute.tcl   Global routing layers and capacity
# ------------------------------------------------------------------------
# Less capacity on Metal2 and Metal3 moves wires up to Metal4 and Metal5,
# which leaves the detailed router fewer violations to mend
set_global_routing_layer_adjustment Metal2 0.7
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4 0.4
set_global_routing_layer_adjustment Metal5 0.4
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
