# ============================================================================
# sta.tcl                  Derated slack of the routed mixer at one corner
# ============================================================================
# Environment: ODB, SPEF, LIBERTY, SDC. Prints the worst setup and hold slack.
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators

# in ns; the command gives seconds
puts "setup_slack [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_slack [expr {[sta::worst_slack_cmd min] * 1e9}]"
