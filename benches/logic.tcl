# ------------------------------------------------------------
# logic.tcl   logic bench and reset test in Icarus
# ------------------------------------------------------------
# usage: tclsh benches/logic.tcl ?MODEL.sv?
# Runs from the project's root and works in $SIGNOFF_DIR (build/logic
# when unset). Prints failures and unknown_outputs, and exits non-zero when
# a compile, a run or a summary line fails.

# summary line
# The figure must be the last line, alone, and printed once: a bench that
# stopped early or printed twice is a failed run, never a count.
proc summary_value {text name} {
    set lines [lsearch -all -inline -not -regexp [split $text \n] {^\s*$}]
    if {[llength $lines] == 0} {
        error "no output, no $name line"
    }
    set found [lsearch -all -regexp $lines "^$name\\s*="]
    if {[llength $found] != 1} {
        error "[llength $found] $name lines, one wanted"
    }
    if {![regexp "^$name = (\\d+)\$" [lindex $lines end] -> value]} {
        error "last line is not '$name = N': [lindex $lines end]"
    }
    return [scan $value %d]
}

# compile, then run
proc simulate {directory top sources name} {
    set image [file join $directory $top.vvp]
    set log   [file join $directory $top.log]
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} message]} {
        error "$top: compile failed\n$message"
    }
    if {[catch {exec vvp -N -q $image 2>@1} text]} {
        error "$top: run failed\n$text"
    }
    set file [open $log w]
    puts $file $text
    close $file
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} { puts "$top: $line" }
    }
    if {[catch {summary_value $text $name} value]} {
        error "$top: $value"
    }
    return $value
}

proc main {arguments} {
    set model rtl/efuse_model.sv
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/logic.tcl ?MODEL.sv?"
    }
    if {[llength $arguments] == 1} { set model [lindex $arguments 0] }

    set directory build/logic
    if {[info exists ::env(SIGNOFF_DIR)]} { set directory $::env(SIGNOFF_DIR) }
    file mkdir $directory

    foreach source [list tests/logic_tb.sv tests/reset_tb.sv rtl/efuse_seq.sv $model] {
        if {![file readable $source]} { error "missing $source" }
    }

    set failures [simulate $directory logic_tb \
                      [list tests/logic_tb.sv rtl/efuse_seq.sv $model] failures]
    set unknown  [simulate $directory reset_tb \
                      [list tests/reset_tb.sv rtl/efuse_seq.sv] unknown_outputs]

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info script] eq $::argv0} {
    if {[catch {main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
