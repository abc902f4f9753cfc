source [file join [file dirname [info script]] common.tcl]
block_load 2_place.odb

set_routing_layers -signal $rdx12t_signal_bottom-$rdx12t_signal_top
global_route -guide_file [file join $stage route.guide]
detailed_route \
  -droute_end_iter $block_route_iterations -output_drc [file join $stage route_drc.rpt] -verbose 1

block_write 3_route.odb
