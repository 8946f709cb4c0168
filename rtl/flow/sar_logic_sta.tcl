# SAR logic timing at one corner

# Load the routed design with its extracted parasitics
set results $::env(LOGIC_RESULTS)
read_db $results/6_final.odb
foreach library $::env(LOGIC_LIBERTY) {
  read_liberty $library
}
if {[info exists ::env(LOGIC_SDC)]} { read_sdc $::env(LOGIC_SDC) } else { read_sdc $results/6_final.sdc }
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Report the worst paths and slacks
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout}
report_check_types -violators
puts "corner_setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "corner_hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
