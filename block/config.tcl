set block_name rdx12t_block
set block_verilog block/rdx12t_block.v
set block_sdc block/rdx12t_block.sdc

# the core's cell area over its area before taps, and its width over its height
set block_core_utilisation 0.45
set block_core_aspect 1.5

# distance from the die edge to the core in whole sites and rows, which keeps the
# Metal2 tracks on site centres
set block_margin_sites 10
set block_margin_rows 1

set block_place_density 0.6
set block_route_iterations 64
