# horizontal tracks on the template's 0.42 um grid and vertical ones on the site
# centres, so that every pin track and Metal2 access column of a cell is a routing
# track; Metal3 to Metal5 keep the kit's pitches
proc rdx12t_make_tracks {} {
  global rdx12t_horizontal_offset rdx12t_horizontal_pitch rdx12t_vertical_offset rdx12t_vertical_pitch
  set tech [ord::get_db_tech]
  foreach name {Metal1 Metal2 Metal3 Metal4 Metal5} {
    set layer [$tech findLayer $name]
    set kit_pitch [ord::dbu_to_microns [$layer getPitch]]
    if {$name in {Metal1 Metal2}} {
      set x_pitch $rdx12t_vertical_pitch
      set y_pitch $rdx12t_horizontal_pitch
    } elseif {[$layer getDirection] eq "HORIZONTAL"} {
      set x_pitch $rdx12t_vertical_pitch
      set y_pitch $kit_pitch
    } else {
      set x_pitch $kit_pitch
      set y_pitch $rdx12t_horizontal_pitch
    }
    make_tracks $name -x_offset $rdx12t_vertical_offset -x_pitch $x_pitch \
      -y_offset $rdx12t_horizontal_offset -y_pitch $y_pitch
  }
}
rdx12t_make_tracks
