source [file join [file dirname [info script]] common.tcl]
block_load 1_floorplan.odb

# pins go where a first placement without them puts their cells
global_placement -skip_io -density $block_place_density
place_pins -hor_layers $rdx12t_pin_horizontal -ver_layers $rdx12t_pin_vertical
global_placement -density $block_place_density
detailed_placement
filler_placement $rdx12t_fill_cell
check_placement -verbose

block_write 2_place.odb
