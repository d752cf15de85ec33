# ==========================================================================
# fastroute.tcl : global routing layers and their adjustments
# ==========================================================================

# With the platform's 0.2 on every layer, global routing left half the wire
# on met1 between the cells' pins, and detailed routing spent thousands of
# met1 shorts a pass on it. met1 and met2 are derated harder, so the global
# routes climb to met3 and met4.
set_global_routing_layer_adjustment met1 0.6
set_global_routing_layer_adjustment met2 0.4
set_global_routing_layer_adjustment met3-$::env(MAX_ROUTING_LAYER) 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
