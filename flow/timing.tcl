# Slack of the routed trim register at the slow and fast corners, with the SDC's derate
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

check_setup -verbose
foreach corner {slow fast} {
  report_checks -path_delay min_max -scenes $corner -format full_clock
  puts "slack $corner setup [sta::worst_slack -max -corner $corner]"
  puts "slack $corner hold [sta::worst_slack -min -corner $corner]"
}
