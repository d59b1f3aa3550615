# Global routing leaves more of met1 and met2 free than the kit's flow does (0.2 on every layer). With
# 0.2 the routed controller put 59 % of met1 and 69 % of met2 to use against 15 % of met3, and the
# detailed router's first pass left 18,617 violations, 11,412 of them met1 shorts beside the pins.
set_global_routing_layer_adjustment met1 0.45
set_global_routing_layer_adjustment met2 0.35
set_global_routing_layer_adjustment met3-met5 0.2

set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
