set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# Metal2 carries most first-pass violations at pin access, so global routing leaves it more room.
set_global_routing_layer_adjustment Metal2 0.6
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
