# ------------------------------------------------------------
# corner_slack.tcl   worst slack of each corner, final report
# ------------------------------------------------------------

# The stock final report gives one worst slack over all corners; this
# one gives each corner's, group by group.
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "== corner $corner $check"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
