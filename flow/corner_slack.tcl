# ---------------------------------------------------------------------------------------------------
# corner_slack.tcl : worst setup and hold slack each corner
# ---------------------------------------------------------------------------------------------------

# The flow's own report keeps only the worst of both corners, so each corner is reported here on the
# same routed design and parasitics, in the final report step.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
