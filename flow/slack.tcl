read_db $::env(FLOW_RESULTS)/6_final.odb

define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose > $::env(FLOW_CHECKS)

foreach corner {slow fast} {
  puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
  puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}
