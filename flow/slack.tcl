# one corner at a time, so that no generated latency mixes the slow and fast tables
set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# worst_slack_cmd returns seconds
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "corner_setup_slack_ns = %.4f" $setup]
puts [format "corner_hold_slack_ns = %.4f" $hold]
exit
