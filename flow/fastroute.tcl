# Global routing leaves most of Metal2 and Metal3 free. Every pin is reached through Via1 onto
# Metal2, and with the platform's adjustment the detailed router's first pass met several
# thousand Metal2 shorts and spacing errors that took most of its time to clear.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.8
set_global_routing_layer_adjustment Metal3 0.6
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
