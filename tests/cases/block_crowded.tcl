source block/config.tcl

# crowded, with no Metal4 and no repair iteration, so that the detailed router leaves violations
set block_core_utilisation 0.75
set block_place_density 0.97
set block_route_iterations 0
set rdx12t_signal_top Metal3
