# Setup slack estimate after the clock tree

set report $::env(REPORTS_DIR)/4_cts_corners.rpt

# Estimate the wires again, because the last detailed placement of the stage moved cells after the repair
estimate_parasitics -placement

set channel [open $report w]
close $channel

# Write the worst setup endpoint of each path group, one corner at a time
foreach corner $::env(CORNERS) {
  set channel [open $report a]
  puts $channel "corner $corner max"
  close $channel
  report_checks -path_delay max -corner $corner -format end >> $report
}
