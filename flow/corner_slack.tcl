set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
    set stream [open $report a]
    puts $stream "corner $corner"
    close $stream
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $report
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $report
}
