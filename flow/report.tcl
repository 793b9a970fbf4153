#!/usr/bin/env tclsh
# ------------------------------------------------------------
# report.tcl   route violations and corner slacks from flow reports
# ------------------------------------------------------------
package require Tcl 8.6
package require json

proc fail {message} {
    puts stderr "flow report: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc count_value {value what} {
    if {![string is integer -strict $value] || $value < 0} { fail "$what is not a count: $value" }
    return $value
}

# detailed route: DRC and antenna
proc route_counts {json_path} {
    if {[catch {json::json2dict [read_text $json_path]} metrics]} { fail "garbled $json_path" }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} { fail "$json_path has no $key" }
        incr total [count_value [dict get $metrics $key] $key]
    }
    return $total
}

# final report: slew, capacitance and fanout
proc electrical_counts {finish_path} {
    set text [read_text $finish_path]
    set total 0
    foreach kind {slew fanout cap} {
        set lines [regexp -all -inline -line "^max $kind violation count .*\$" $text]
        if {[llength $lines] != 1} { fail "$finish_path: [llength $lines] lines of max $kind violation count" }
        if {![regexp "^max $kind violation count (\\S+)\$" [lindex $lines 0] -> value]} {
            fail "$finish_path: unparsed [lindex $lines 0]"
        }
        incr total [count_value $value "max $kind violation count"]
    }
    return $total
}

# corner slack report: {corner check} -> worst slack over groups
proc corner_slacks {slack_path} {
    set slacks {}
    set section ""
    set state none
    foreach line [split [read_text $slack_path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^== corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $slacks $section]} { fail "$slack_path: $section twice" }
            dict set slacks $section {}
            set state heading
        } elseif {$section eq ""} {
            fail "$slack_path: unparsed $line"
        } elseif {$state eq "heading" && [regexp {^Group\s+Slack$} $line]} {
            set state rule
        } elseif {$state eq "rule" && [regexp {^-+$} $line]} {
            set state rows
        } elseif {$state eq "rows" && [regexp {^(\S+)\s+(\S+)$} $line -> group value]} {
            if {![string is double -strict $value]} { fail "$slack_path: group $group slack $value" }
            dict lappend slacks $section $value
        } else {
            fail "$slack_path: unparsed $line"
        }
    }
    return $slacks
}

proc worst_slack {slacks check} {
    set worst {}
    foreach corner {slow fast} {
        set section [list $corner $check]
        if {![dict exists $slacks $section]} { fail "no $check slack at corner $corner" }
        set values [dict get $slacks $section]
        if {![llength $values]} { fail "no constrained $check path at corner $corner" }
        lappend worst {*}$values
    }
    return [tcl::mathfunc::min {*}$worst]
}

# main
if {[llength $argv] != 3} { fail "usage: report.tcl ROUTE_JSON FINISH_REPORT SLACK_REPORT" }
lassign $argv route_json finish_report slack_report

set violations [route_counts $route_json]
incr violations [electrical_counts $finish_report]
set slacks [corner_slacks $slack_report]

set setup [worst_slack $slacks setup]
set hold  [worst_slack $slacks hold]

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
