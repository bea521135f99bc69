# Worst slack at each corner on the final extraction, beside the flow's own reports
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report
