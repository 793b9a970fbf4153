# ------------------------------------------------------------
# summary.tcl   tests of the logic bench's summary parser
# ------------------------------------------------------------
source [file join [file dirname [info script]] .. .. benches logic.tcl]

set passed 0
set failed 0

proc read_case {name} {
    set file [open [file join tests cases $name]]
    set text [read $file]
    close $file
    return $text
}

proc expect_value {case name want} {
    global passed failed
    if {[catch {summary_value [read_case $case] $name} got] || $got != $want} {
        puts "FAIL $case: $got, $want wanted"
        incr failed
    } else {
        incr passed
    }
}

proc expect_error {label script} {
    global passed failed
    if {[catch {uplevel #0 $script} message]} {
        incr passed
    } else {
        puts "FAIL $label: accepted, giving $message"
        incr failed
    }
}

# known answers
expect_value logic_three_failures.log failures 3
expect_value logic_one_failure.log    failures 1
expect_value logic_reset_twelve.log   unknown_outputs 12

# garbled, missing, misplaced or repeated summary lines
foreach case {logic_garbled.log logic_no_summary.log logic_summary_not_last.log
              logic_two_summaries_low_first.log logic_two_summaries_high_first.log
              logic_empty.log} {
    expect_error $case [list summary_value [read_case $case] failures]
}
expect_error "reset figure asked of a logic log" \
    [list summary_value [read_case logic_three_failures.log] unknown_outputs]

# missing case file, missing model, model that does not compile
set env(SIGNOFF_DIR) build/logic_summary
expect_error "missing case file"    {read_case logic_no_such_case.log}
expect_error "missing model"        {main tests/cases/logic_no_such_model.sv}
expect_error "broken model"         {main tests/cases/logic_broken_model.sv}

puts "logic summary tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
