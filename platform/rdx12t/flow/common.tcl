# every step runs from the project root, reads its inputs from BLOCK_DIR and writes
# its outputs into FLOW_STAGE, which the step runner moves into place on success
source platform/rdx12t/config.tcl
source $::env(BLOCK_CONFIG)
set block_dir $::env(BLOCK_DIR)
set stage $::env(FLOW_STAGE)

proc block_load {odb} {
  global block_dir block_sdc
  read_db [file join $block_dir $odb]
  rdx12t_read_liberty
  read_sdc $block_sdc
}

proc block_write {odb} {
  global stage
  write_db [file join $stage $odb]
}
