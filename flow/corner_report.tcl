# Worst paths at each corner, after extraction

set corner_report $::env(REPORTS_DIR)/6_corner_checks.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $corner_report a]
    puts $handle "\n==== corner $corner $check"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded -digits 4 >> $corner_report
  }
}
