# ------------------------------------------------------------
# report_test.tcl   tests of the flow report parser
# ------------------------------------------------------------
set project [file normalize [file join [file dirname [info script]] .. ..]]
set parser  [file join $project flow report.tcl]
set cases   [file join $project tests cases]

set passed 0
set failed 0

proc case_paths {names} {
    global cases
    return [lmap name $names { file join $cases $name }]
}

proc expect_figures {route finish slack want} {
    global parser passed failed
    if {[catch {exec tclsh $parser {*}[case_paths [list $route $finish $slack]]} got] ||
            $got ne [join $want \n]} {
        puts "FAIL $route $finish $slack: got {$got}"
        incr failed
    } else {
        incr passed
    }
}

proc expect_failure {route finish slack} {
    global parser passed failed
    if {[catch {exec tclsh $parser {*}[case_paths [list $route $finish $slack]]} message]} {
        incr passed
    } else {
        puts "FAIL $route $finish $slack: accepted, giving {$message}"
        incr failed
    }
}

# known answers
expect_figures flow_route_clean.json flow_finish_clean.rpt flow_slack_slow_setup_worse.rpt {
    "route_violations = 0" "setup_slack_ns = 5.1821" "hold_slack_ns = 0.1118"
}
expect_figures flow_route_dirty.json flow_finish_fanout.rpt flow_slack_slow_setup_worse.rpt {
    "route_violations = 7" "setup_slack_ns = 5.1821" "hold_slack_ns = 0.1118"
}

# worst of unequal corners, each corner worst once, listed in either order
expect_figures flow_route_clean.json flow_finish_clean.rpt flow_slack_fast_setup_worse.rpt {
    "route_violations = 0" "setup_slack_ns = -0.2500" "hold_slack_ns = -0.0300"
}

# missing and garbled reports
expect_failure flow_route_garbled.json flow_finish_clean.rpt  flow_slack_slow_setup_worse.rpt
expect_failure flow_route_no_drc.json  flow_finish_clean.rpt  flow_slack_slow_setup_worse.rpt
expect_failure flow_route_absent.json  flow_finish_clean.rpt  flow_slack_slow_setup_worse.rpt
expect_failure flow_route_clean.json   flow_finish_no_cap.rpt flow_slack_slow_setup_worse.rpt
expect_failure flow_route_clean.json   flow_finish_absent.rpt flow_slack_slow_setup_worse.rpt
expect_failure flow_route_clean.json   flow_finish_clean.rpt  flow_slack_garbled.rpt
expect_failure flow_route_clean.json   flow_finish_clean.rpt  flow_slack_no_fast.rpt
expect_failure flow_route_clean.json   flow_finish_clean.rpt  flow_slack_no_paths.rpt
expect_failure flow_route_clean.json   flow_finish_clean.rpt  flow_slack_absent.rpt

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
