# FastRoute's setup (FASTROUTE_TCL of flow/config.mk, read in the floorplan): the platform's routing
# layers, each layer's capacity reduced by 0.3 (the platform's own script uses 0.05), Metal2's by 0.5.
# Metal2 carries the pins' access, and the detailed router's shorts and spacing markers are there: with
# 0.5 on it the first passes left 2,406, 762 and 611 markers instead of 2,992, 1,011 and 1,026, and the
# detailed routing took 975 CPU s instead of 1,476 (rtl/ of 0d422ee, 4 threads).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
