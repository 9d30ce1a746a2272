# Run by the flow's final report (POST_FINAL_REPORT_TCL), in its session: the routed design, its
# extracted SPEF and the flow's SDC (clocks and the 5 % derate) are loaded. Writes the worst setup
# (max) and hold (min) path of each corner to 6_corner_slack.rpt, for flow/reports.py.
set rpt [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set f [open $rpt w]
close $f
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set f [open $rpt a]
    puts $f "=== corner $corner $delay"
    close $f
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $rpt
  }
}
