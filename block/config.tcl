set block_name rdx12t_block
set block_verilog block/rdx12t_block.v
set block_sdc block/rdx12t_block.sdc

# core in sites and rows, and its distance from the die edge; whole sites and rows
# keep the Metal2 tracks on site centres
set block_core_sites 80
set block_core_rows 5
set block_margin_sites 10
set block_margin_rows 1

set block_place_density 0.6
set block_route_iterations 64
