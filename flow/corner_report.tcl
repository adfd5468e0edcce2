# ------------------------------------------------------------------------------
# corner_report.tcl : worst slack of each corner after the final report
# ------------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold  [sta::worst_slack -min -corner $corner]
    puts $report [format "corner %-5s setup_slack_ns %10.4f hold_slack_ns %10.4f" $corner $setup $hold]
}
close $report
