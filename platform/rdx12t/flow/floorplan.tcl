source [file join [file dirname [info script]] common.tcl]

rdx12t_read_library
read_verilog $block_verilog
link_design $block_name
read_sdc $block_sdc

# the core holds the netlist's cells at the target utilisation, rounded up to whole
# sites and rows; all sizes are in DBU, so that no rounding moves it off the grid
set site [expr {round($rdx12t_site_width * 1000)}]
set row [expr {round($rdx12t_row_height * 1000)}]
set cell_area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
}
set core_area [expr {$cell_area / $block_core_utilisation}]
set rows [expr {max(1, round(sqrt($core_area / $block_core_aspect) / $row))}]
set sites [expr {int(ceil($core_area / ($rows * $row) / $site))}]
set core_left [expr {$block_margin_sites * $site}]
set core_bottom [expr {$block_margin_rows * $row}]
set core_right [expr {$core_left + $sites * $site}]
set core_top [expr {$core_bottom + $rows * $row}]
set die_right [expr {$core_right + $block_margin_sites * $site}]
set die_top [expr {$core_top + $block_margin_rows * $row}]
proc um {dbu} { return [expr {$dbu / 1000.0}] }
initialize_floorplan -site $rdx12t_site \
  -die_area [list 0 0 [um $die_right] [um $die_top]] \
  -core_area [list [um $core_left] [um $core_bottom] [um $core_right] [um $core_top]]

source $rdx12t_platform/make_tracks.tcl
source $rdx12t_platform/tapcell.tcl
source $rdx12t_platform/pdn.tcl

block_write 1_floorplan.odb
