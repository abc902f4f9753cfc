source block/config.tcl

# crowded, and with no repair iteration, so that the detailed router leaves violations
set block_core_utilisation 0.7
set block_place_density 0.97
set block_route_iterations 0
