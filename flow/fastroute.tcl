# Global routing layers

# keep most of Metal2 and Metal3 for pin access
# Every kit cell pin is on Metal1 and is reached through a via to the Metal2 track above it. With
# one adjustment on every layer the global router crowded Metal2 and left Metal4 and Metal5 almost empty.
set_global_routing_layer_adjustment Metal2 0.95
set_global_routing_layer_adjustment Metal3 0.8
set_global_routing_layer_adjustment Metal4-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
