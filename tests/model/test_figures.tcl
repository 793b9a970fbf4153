#!/usr/bin/env tclsh
# ------------------------------------------------------------
# test_figures.tcl   tests of the command benches' parsing helpers
# ------------------------------------------------------------
# usage: tclsh tests/model/test_figures.tcl (from the project root)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches figures.tcl]
set cases [file join $root tests cases]
set checks 0
set failures 0

proc check {name condition} {
    incr ::checks
    if {![uplevel 1 [list expr $condition]]} {
        incr ::failures
        puts "FAIL $name"
    }
}

proc check_error {name script} {
    incr ::checks
    if {![catch {uplevel 1 $script}]} {
        incr ::failures
        puts "FAIL $name: no error"
    }
}

# known figures, the later of two lines winning in either order
set values [figures::read [file join $cases model_figures.log] {r_switch gain tau_pre_ns}]
check "r_switch read" {[dict get $values r_switch] == 109.87284110}
check "tau read" {[dict get $values tau_pre_ns] == 6.6277590000}
check "later gain wins" {[dict get $values gain] == 4.5}
set values [figures::read [file join $cases model_order.log] {gain}]
check "later gain wins, other order" {[dict get $values gain] == 4.2658333482}

# garbled, missing and absent inputs fail
check_error "garbled figure" {figures::read [file join $cases model_garbled.log] {r_switch gain}}
check_error "missing figure" {figures::read [file join $cases model_missing.log] {r_switch gain}}
check_error "absent log" {figures::read [file join $cases model_absent.log] {gain}}

# timing parameters with SI suffixes
set timing [figures::params [file join $cases model_timing.spice]]
check "10n" {abs([dict get $timing t_dis_fall] - 10e-9) < 1e-21}
check "80n" {abs([dict get $timing t_read] - 80e-9) < 1e-21}
check "1.5k" {abs([dict get $timing r_unit] - 1500.0) < 1e-9}
check_error "unknown suffix" {figures::params [file join $cases model_timing_garbled.spice]}
check_error "absent timing" {figures::params [file join $cases model_absent.spice]}

# percent against the reference, both orders
check "2 % above" {abs([figures::percent 1020.0 1000.0] - 2.0) < 1e-12}
check "below, swapped" {abs([figures::percent 1000.0 1020.0] + 1.9607843137) < 1e-9}
check_error "zero reference" {figures::percent 1.0 0.0}

# body without its includes
set body [figures::body [file join $cases model_timing.spice]]
check "include dropped" {[string first ".include" $body] < 0}
check "params kept" {[string first "t_read" $body] >= 0}

# ngspice runs: figures read, and an unexpected failed measure voids the run
set scratch [file join $root build test_figures]
file delete -force $scratch
file mkdir $scratch
foreach case {run_clean run_measure_fails} {
    file copy [file join $cases $case.sp] $scratch
}
set values [figures::run [file join $scratch run_clean.sp] {x}]
check "clean run, figure read" {abs([dict get $values x] - 2.0) < 1e-9}
set values [figures::run [file join $scratch run_measure_fails.sp] {x} {tdone}]
check "expected failed measure, figure read" {abs([dict get $values x] - 0.5) < 1e-9}
check_error "unexpected failed measure" {figures::run [file join $scratch run_measure_fails.sp] {x}}
check_error "expected failure of another measure" {figures::run [file join $scratch run_measure_fails.sp] {x} {tstart}}
check_error "absent deck" {figures::run [file join $scratch run_absent.sp] {x}}

# deck: title, header, netlist, includes, body in that order
set ::env(SIGNOFF_HEADER) /header.spice
set ::env(SIGNOFF_NETLIST) /cells.spice
set deck [figures::deck $scratch assembled "title" {/a.spice /b.spice} "body line"]
set channel [open $deck r]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
check "deck order" {$lines eq {{* title} {.include /header.spice} {.include /cells.spice} {.include /a.spice} {.include /b.spice} {body line}}}

puts "test_figures: $checks checks, $failures failures"
exit [expr {$failures != 0}]
