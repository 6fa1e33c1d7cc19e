# ============================================================================
# fastroute.tcl   Global-route layers and capacity
# ============================================================================

# 30 % of each layer's capacity held back for the detailed router
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
