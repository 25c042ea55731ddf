set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Vertical runs on Metal2 cross the Via1 landings of every cell they pass,
# which left about 1000 shorts after the router's first pass. Global routing
# therefore keeps Metal2 and Metal3 for short hops and sends long runs up to
# Metal4 and Metal5.
set_global_routing_layer_adjustment Metal2 0.9
set_global_routing_layer_adjustment Metal3 0.7

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
