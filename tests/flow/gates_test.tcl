# ------------------------------------------------------------
# gates_test.tcl   tests of the gate-level SPICE writer
# ------------------------------------------------------------
set project [file normalize [file join [file dirname [info script]] .. ..]]
set writer  [file join $project flow gates.tcl]
set cases   [file join $project tests cases]

set passed 0
set failed 0

proc run_writer {verilog spef cells} {
    global writer cases
    set paths [lmap name [list $verilog $spef $cells] { file join $cases $name }]
    return [catch {exec tclsh $writer {*}$paths} output]
}

proc read_case {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# known netlist
set paths [lmap name {flow_gates_small.v flow_gates_small.spef flow_gates_cells.spice} { file join $cases $name }]
if {[catch {exec tclsh $writer {*}$paths} got] || "$got\n" ne [read_case flow_gates_small.spice]} {
    puts "FAIL flow_gates_small.v: got {$got}"
    incr failed
} else {
    incr passed
}

# unparsed, unknown and missing inputs
foreach {verilog spef} {
    flow_gates_assign.v        flow_gates_small.spef
    flow_gates_unknown_cell.v  flow_gates_small.spef
    flow_gates_small.v         flow_gates_garbled.spef
    flow_gates_absent.v        flow_gates_small.spef
    flow_gates_small.v         flow_gates_absent.spef
} {
    if {[run_writer $verilog $spef flow_gates_cells.spice]} {
        incr passed
    } else {
        puts "FAIL $verilog $spef: accepted"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
