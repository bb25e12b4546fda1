# Routed ikat_ctrl at one corner
foreach name {IKAT_ODB IKAT_SPEF IKAT_SDC IKAT_LIBERTY} {
  if {![info exists ::env($name)] || ![file exists $::env($name)]} {
    puts "slack.tcl: $name is not set or its file is missing"
    exit 1
  }
}

# Load the corner
read_db $::env(IKAT_ODB)
read_liberty $::env(IKAT_LIBERTY)
read_sdc $::env(IKAT_SDC)
read_spef $::env(IKAT_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report worst paths and limits
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
# Report the limits before counting them, because the counts crash on checks that no report has set up
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
set antenna_nets [check_antennas]

# Print the figures
puts "IKAT setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "IKAT hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "IKAT max_slew_violations [sta::max_slew_violation_count]"
puts "IKAT max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "IKAT max_fanout_violations [sta::max_fanout_violation_count]"
puts "IKAT antenna_nets $antenna_nets"
exit 0
