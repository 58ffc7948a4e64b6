# ==============================================================================================================
# flow/fastroute.tcl: FASTROUTE_TCL, the global router's layers and capacities on sky130hd
# ==============================================================================================================
# The platform's file (0.2 off every layer) left 41 % of the wire on met1, among the cells' pins and the rails,
# and detailed routing met 10,219 violations after its first pass, 5,184 of them met1 shorts (build/flow-x3). met1
# is kept almost wholly for pin access and the rails (0.99 of its capacity off for the global router).
set_global_routing_layer_adjustment met1 0.99
set_global_routing_layer_adjustment met2-met5 0.2
set_routing_layers -clock $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
