# Routed timing at one corner

# Load one Liberty corner and the routed design
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(RODLIN_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# Print both slacks for the caller
puts "worst setup slack: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "worst hold slack: [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit
