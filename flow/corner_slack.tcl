# ------------------------------------------------------------------------------
# corner_slack.tcl   worst slack of each corner after extraction
# ------------------------------------------------------------------------------
# The stock reports give the worst slack over both corners together.

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        puts $stream "worst slack $corner $side [sta::worst_slack -scene $corner -$side]"
    }
}
close $stream

# paths behind the figures
foreach corner $::env(CORNERS) {
    report_checks -scenes $corner -path_delay min_max -format full_clock_expanded >> $report
}
