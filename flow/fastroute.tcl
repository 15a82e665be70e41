# ============================================================================
# fastroute.tcl  global routing layers and capacity
# ============================================================================

# Global routing is held to 70 % of each layer's capacity, which leaves the
# detailed router room to finish in a few passes.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
