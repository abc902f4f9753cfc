yosys -import

set here [file dirname [file normalize [info script]]]
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# the cells that the kit's Liberty marks dont_use
set dont_use {
  sg13g2_antennanp sg13g2_decap_4 sg13g2_decap_8 sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4
  sg13g2_fill_8 sg13g2_lgcp_1 sg13g2_sdfbbp_1 sg13g2_sighold sg13g2_slgcp_1
}
set excluded {}
foreach cell $dont_use {
  lappend excluded -dont_use $cell
}

read_verilog $here/fa.v
synth -top fa
abc -liberty $lib {*}$excluded
opt_clean -purge
stat -liberty $lib
write_verilog -noattr fa_kit.v
write_json fa_kit.json
