# Metal2 and Metal3 are kept back harder than Metal4 and Metal5, so the global route lifts long
# nets off the two layers where the cells' pins crowd the detailed router.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4 0.2
set_global_routing_layer_adjustment Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
