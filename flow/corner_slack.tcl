# Worst paths at each corner

# The flow's own metrics give the worst slack over both corners together, so write each corner's
# worst setup and hold path apart, from the final session after extraction.
set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set report_file [open $corner_report a]
    puts $report_file "==== $corner $check"
    close $report_file
    report_checks -path_delay $side -scenes $corner -format full_clock_expanded >> $corner_report
  }
}
