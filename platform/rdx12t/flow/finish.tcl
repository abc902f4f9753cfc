source [file join [file dirname [info script]] common.tcl]
block_load 3_route.odb

check_placement
write_db [file join $stage 4_final.odb]
write_def [file join $stage 4_final.def]
write_verilog [file join $stage 4_final.v]
report_design_area
