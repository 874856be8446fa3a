# FastRoute's setup (FASTROUTE_TCL of flow/config.mk): the platform's routing layers, each layer's
# capacity reduced by 0.3 (the platform's own script uses 0.05, which left the detailed router more
# to repair).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
