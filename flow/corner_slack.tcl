# Worst slack at each corner, on the final parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "corner %s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
