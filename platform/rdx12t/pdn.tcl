add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins Metal5

# followpin rails on Metal1, straps on Metal4 and Metal5
add_pdn_stripe -grid core -layer Metal1 -width $rdx12t_rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.84 -spacing 0.84 -pitch 24.0 -offset 6.0
add_pdn_stripe -grid core -layer Metal5 -width 0.84 -spacing 0.84 -pitch 20.16 -offset 5.04
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen
