# Global routing layers

# Keep most of Metal2 and Metal3 for pin access. The cells' pins are reached from Metal2 only, and at
# an even 0.3 the global router put nearly every net on Metal2 and Metal3, which left the detailed
# router thousands of Metal2 shorts over neighbouring pins' vias.
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.6
set_global_routing_layer_adjustment Metal4-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
