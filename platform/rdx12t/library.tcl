# written by rdx12t.platform from rdx12t/template.py and the locked corners; change those, not this file
set rdx12t_site rdx12t_site
set rdx12t_site_width 0.48
set rdx12t_row_height 5.04
set rdx12t_horizontal_offset 0
set rdx12t_horizontal_pitch 0.42
set rdx12t_vertical_offset 0.24
set rdx12t_vertical_pitch 0.48
set rdx12t_rail_width 0.44
set rdx12t_tap_distance 18
set rdx12t_tap_cell rdx12t_tap
set rdx12t_fill_cell rdx12t_fill_1
set rdx12t_corners {typ_1p20V_25C slow_1p08V_125C}
