# worst slack of each corner with the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $report "corner setup_slack_ns hold_slack_ns"
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold [sta::worst_slack -corner $corner -min]
  puts $report [format "%s %.4f %.4f" $corner $setup $hold]
}
close $report
