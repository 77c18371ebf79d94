# ----------------------------------------------------------------------
# fastroute.tcl   Global routing layers and capacity
# ----------------------------------------------------------------------
# A 30% capacity cut leaves the detailed router room on the denser tracks
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
