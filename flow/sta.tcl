# One corner at a time, on the routed design with its extracted parasitics.
foreach var {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    error "$var is not set"
  }
}
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if {abs($value) > 1e6} {
    error "no $name path was timed at the $corner corner"
  }
}
puts [format "setup_slack_%s_ns = %.4f" $corner $setup]
puts [format "hold_slack_%s_ns = %.4f" $corner $hold]
