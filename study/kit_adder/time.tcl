set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set corner $::env(ADDER_CORNER)

read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_$corner.lib
read_verilog fa_kit.v
link_design fa

# no wire load, so the internal nets carry pin capacitance only
set_input_transition $::env(ADDER_SLEW) [all_inputs]
set_load $::env(ADDER_LOAD) [all_outputs]

foreach input {a b ci} {
  foreach output {s co} {
    foreach edge {rise fall} {
      set paths [find_timing_paths -from [get_ports $input] -${edge}_to [get_ports $output] \
        -unconstrained -path_delay max]
      if {[llength $paths] == 0} {
        puts "arrival $input $output $edge none"
        continue
      }
      set point [lindex [get_property [lindex $paths 0] points] end]
      puts "arrival $input $output $edge [get_property $point arrival]"
    }
  }
}
