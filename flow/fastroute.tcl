# Global routing of lavrel_logic on ihp-sg13g2: layer adjustment 0.3 (the platform's is 0.05), as the
# flow's notes for this kit advise with the tracks of flow/make_tracks.tcl.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
