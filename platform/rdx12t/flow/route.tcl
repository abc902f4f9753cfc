source [file join [file dirname [info script]] common.tcl]
block_load 2_place.odb

set_routing_layers -signal $rdx12t_signal_bottom-$rdx12t_signal_top
global_route -guide_file [file join $stage route.guide]
set report [file join $stage route_drc.rpt]
detailed_route -droute_end_iter $block_route_iterations -output_drc $report -verbose 1

# a block with violations left is a failed route, never a result
set stream [open $report]
set lines [split [read $stream] "\n"]
close $stream
set violations [llength [lsearch -all $lines "violation type:*"]]
if {$violations > 0} {
  puts [join [lrange $lines 0 11] "\n"]
  error "the detailed router left $violations violations"
}

block_write 3_route.odb
