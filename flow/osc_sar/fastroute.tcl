# ----------------------------------------------------------------------------
# fastroute.tcl    global routing layers and capacity
# ----------------------------------------------------------------------------
# Take 30 % off every layer's capacity, against the platform's 5 %, so that
# the global routes leave the detailed router room around the pins.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
