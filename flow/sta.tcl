# Routed timing at one Liberty corner, with the project's SDC as signoff reads it
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SAR_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -violators

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
