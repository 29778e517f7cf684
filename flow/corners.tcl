# The final report times all corners at once, so each corner's worst paths go to a
# report of their own, read by the flow bench.
set corners_report $::env(REPORTS_DIR)/6_finish_corners.rpt
set report_file [open $corners_report w]
close $report_file
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report_file [open $corners_report a]
    puts $report_file "\n=========================================================================="
    puts $report_file "finish corner $corner report_checks -path_delay $delay"
    puts $report_file "--------------------------------------------------------------------------"
    close $report_file
    report_checks -scenes $corner -path_delay $delay -format full -digits 4 >> $corners_report
  }
}
