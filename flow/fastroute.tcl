# Global routing set-up for ti_correct (FASTROUTE_TCL, in place of the platform's).
# Layer adjustment 0.3 (the platform's is 0.05): with the tracks of make_tracks.tcl, global routing then
# leaves the detailed router room on every layer (signoff help closing, 'ihp-sg13g2').
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
