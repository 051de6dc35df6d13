# ==============================================================================
# fastroute.tcl : global routing layers of nelba_ctrl
# ==============================================================================

# Every layer's capacity is cut by 30 % to leave the detailed router room.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
