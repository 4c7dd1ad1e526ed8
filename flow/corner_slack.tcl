# Worst slack at each corner

set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set channel [open $report w]
close $channel

# Write the worst endpoint of each path group, setup (max) and hold (min), one corner at a time
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -path_delay $delay -corner $corner -format end >> $report
  }
}
