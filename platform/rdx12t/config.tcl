set rdx12t_platform [file normalize [file dirname [info script]]]
source [file join $rdx12t_platform library.tcl]

# the library's views, found from the platform folder so that a block elsewhere can use them
set rdx12t_root [file dirname [file dirname $rdx12t_platform]]
set rdx12t_tech_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set rdx12t_lefs [list $rdx12t_root/lef/rdx12t_site.lef $rdx12t_root/lef/rdx12t.lef]
set rdx12t_lib_pattern $rdx12t_root/lib/rdx12t_%s.lib

# Metal5 and above carry the supply grid
set rdx12t_signal_bottom Metal2
set rdx12t_signal_top Metal4
set rdx12t_pin_horizontal Metal3
set rdx12t_pin_vertical Metal2

proc rdx12t_read_library {} {
  global rdx12t_tech_lef rdx12t_lefs rdx12t_corners rdx12t_lib_pattern
  read_lef $rdx12t_tech_lef
  foreach lef $rdx12t_lefs {
    read_lef $lef
  }
  rdx12t_read_liberty
}

proc rdx12t_read_liberty {} {
  global rdx12t_corners rdx12t_lib_pattern
  define_corners {*}$rdx12t_corners
  foreach corner $rdx12t_corners {
    read_liberty -corner $corner [format $rdx12t_lib_pattern $corner]
  }
}
