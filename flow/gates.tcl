#!/usr/bin/env tclsh
# ------------------------------------------------------------
# gates.tcl   routed efuse_seq netlist as a SPICE subcircuit
# ------------------------------------------------------------
package require Tcl 8.6

proc fail {message} {
    puts stderr "gates: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} { fail "missing $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# subcircuit ports, in the order of the rig's pins
set ports {VDD VSS CLK EN PORN TM1 TM0 Q
    S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15
    DIS DISR BEN TS1 TS2 TS5 LCLK DOUT DONE}

# Verilog net to SPICE node: ports by name, inner nets made plain
proc node_name {net} {
    set net [string trimleft $net \\]
    if {[regexp {^(s|tm)\[(\d+)\]$} $net -> bus bit]} { return [string toupper $bus]$bit }
    if {$net in {clk en porn q dis disr ben ts1 ts2 ts5 lclk dout done}} { return [string toupper $net] }
    return n_[regsub -all {[^A-Za-z0-9_]} $net _]
}

# kit's cells: pin order of each subcircuit
proc cell_pins {spice_path} {
    set pins {}
    foreach line [split [read_text $spice_path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell names]} {
            dict set pins $cell [string toupper $names]
        }
    }
    return $pins
}

# routed netlist: {instance cell {pin net ...}}
proc instances {verilog_path} {
    set text [regsub -all {//[^\n]*} [read_text $verilog_path] ""]
    set found {}
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || $statement eq "endmodule"} continue
        if {[regexp {^(module|input|output|wire)\s} $statement]} continue
        if {![regexp {^(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*)\)$} $statement -> cell instance body]} {
            fail "unparsed statement: [string range $statement 0 60]"
        }
        set connections {}
        set rest [regsub -all {\s+} $body " "]
        while {[regexp {^\s*\.(\w+)\s*\(\s*(\\\S+|[\w\[\]]*)\s*\)\s*,?(.*)$} $rest -> pin net rest]} {
            dict set connections [string toupper $pin] $net
        }
        if {[string trim $rest] ne ""} { fail "unparsed pins of $instance: $rest" }
        lappend found [list [string trimleft $instance \\] $cell $connections]
    }
    if {![llength $found]} { fail "no cell in $verilog_path" }
    return $found
}

# routed capacitance of each net, in pF
proc net_caps {spef_path} {
    set names {}
    set caps {}
    foreach line [split [read_text $spef_path] \n] {
        if {[regexp {^\*(\d+)\s+(\S+)$} $line -> index name]} {
            dict set names *$index [string map {\\ ""} $name]
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)$} $line -> key cap]} {
            if {![string is double -strict $cap]} { fail "unparsed $line" }
            set name [expr {[dict exists $names $key] ? [dict get $names $key] : $key}]
            dict set caps $name $cap
        }
    }
    if {![dict size $caps]} { fail "no net in $spef_path" }
    return $caps
}

# main
if {[llength $argv] != 3} { fail "usage: gates.tcl NETLIST_V NETLIST_SPEF CELLS_SPICE" }
lassign $argv verilog_path spef_path spice_path

set pins [cell_pins $spice_path]
set lines {}
set used {}
set nodes {}
foreach item [instances $verilog_path] {
    lassign $item instance cell connections
    if {![dict exists $pins $cell]} { fail "$cell is not in $spice_path" }
    set words [list x[regsub -all {[^A-Za-z0-9_]} $instance _]]
    foreach pin [dict get $pins $cell] {
        if {$pin eq "VDD" || $pin eq "VSS"} {
            lappend words $pin
        } elseif {[dict exists $connections $pin] && [dict get $connections $pin] ne ""} {
            set net [string trimleft [dict get $connections $pin] \\]
            set node [node_name $net]
            if {[dict exists $nodes $node] && [dict get $nodes $node] ne $net} {
                fail "nets $net and [dict get $nodes $node] share node $node"
            }
            dict set nodes $node $net
            lappend words $node
        } else {
            lappend words nc_[lindex $words 0]_$pin
        }
    }
    if {[lindex $words 0] in $used} { fail "instance name [lindex $words 0] twice" }
    lappend used [lindex $words 0]
    lappend words $cell
    lappend lines [join $words " "]
}

# A net's routed capacitance is lumped to VSS, coupling included.
set caps {}
dict for {name cap} [net_caps $spef_path] {
    set node [node_name $name]
    if {![dict exists $nodes $node]} continue
    if {[dict get $nodes $node] ne $name} { fail "nets $name and [dict get $nodes $node] share node $node" }
    lappend caps "c$node $node VSS [format %.4g $cap]p"
}

puts "* ------------------------------------------------------------"
puts "* seq_gates.spice   routed efuse_seq on the kit's cells"
puts "* ------------------------------------------------------------"
puts "* written by flow/gates.tcl from [file tail $verilog_path] and [file tail $spef_path]"
puts ".subckt efuse_seq_gates [join $ports " "]"
puts [join $lines \n]
puts ""
puts "* routed net capacitance"
puts [join $caps \n]
puts ".ends efuse_seq_gates"
