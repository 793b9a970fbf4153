#!/usr/bin/env tclsh
# ------------------------------------------------------------
# read.tcl   fuse row read; at tt, the whole IP's supply
# ------------------------------------------------------------
# usage (from the project root, under signoff): tclsh benches/read.tcl [row]
#
# At every corner the read path, with the RTL sequencer in Icarus, reads
# the row in modes 00, 01 and 10 (read.sp) and meters the analog blocks
# (vdd) and the pin drivers with the analog pins' charge (vdig). At tt,
# the corner of supply_current, the flow's routed sequencer also runs on
# the kit's standard-cell transistors through the same first read
# (read_gates.sp); idd_avg_ua is then the sum of the three over the same
# window. The two runs are split because the gate-level sequencer beside
# the analog path takes over an hour of CPU for one row; the sequencer's
# outputs are digital and keep the RTL's edges, which the gate run checks
# by reading the row out of DOUT. With the argument row, the bench stops
# after the RTL sequencer's read at every corner: that is the main job's
# read of the three modes (make read), a few minutes of one core.

source [file join [file dirname [info script]] figures.tcl]

proc main {mode} {
    if {$mode ni {whole row}} {
        error "unknown argument $mode (row, or none)"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set benches [file join $root benches]
    set work $::env(SIGNOFF_DIR)
    set kit_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set sequencer [file join $root build efuse_seq.vvp]
    set gates [file join $root build seq_gates.spice]
    foreach path [list $kit_cells $sequencer] {
        if {![file isfile $path]} {
            error "missing $path"
        }
    }
    cd $work

    # read path with the RTL sequencer, every corner
    # The extracted macro comes in $SIGNOFF_NETLIST.
    set includes [list $kit_cells [file join $benches timing.spice]]
    # d_cosim takes the sequencer through a link in the run folder: ngspice
    # lowercases the deck's strings, so a path with capitals in it (as a
    # temporary folder's may have) would not be found.
    set link [file join $work efuse_seq.vvp]
    file delete $link
    file link -symbolic $link $sequencer
    set rig [string map [list {$ROOT/build/efuse_seq.vvp} ./efuse_seq.vvp] \
        "[figures::body [file join $benches rig.spice]]\n[figures::body [file join $benches read_rig.spice]]"]
    if {[string first {$ROOT} $rig] >= 0} {
        error "read_rig.spice names a project path other than the sequencer's"
    }
    set body "$rig\n[figures::body [file join $benches read.sp]]"
    set deck [figures::deck $work read "fuse row read, modes 00, 01 and 10" $includes $body]
    set read [figures::run $deck {errors ifuse_pk_ua idd_analog_ua idd_drive_ua} {tdone}]
    foreach name {errors ifuse_pk_ua idd_analog_ua idd_drive_ua} {
        puts [format "%s = %.6e" $name [dict get $read $name]]
    }
    if {$mode eq "row" || $::env(SIGNOFF_CORNER) ne "tt"} {
        return
    }

    # routed sequencer on the kit's transistors, typical corner
    if {![file isfile $gates]} {
        error "missing $gates (make gates)"
    }
    set includes [list $kit_cells $gates [file join $benches timing.spice]]
    set deck [figures::deck $work read_gates "routed sequencer, first read" $includes \
        [figures::body [file join $benches read_gates.sp]]]
    set seq [figures::run $deck {idd_seq_ua lclk_shift_ns gate_errors} {tdone}]
    foreach name {idd_seq_ua lclk_shift_ns gate_errors} {
        puts [format "%s = %.6e" $name [dict get $seq $name]]
    }
    set total [expr {[dict get $read idd_analog_ua] + [dict get $read idd_drive_ua] + [dict get $seq idd_seq_ua]}]
    puts [format "idd_avg_ua = %.6e" $total]
}

if {$argc > 1} {
    puts stderr "read: one argument at most (row)"
    exit 1
}
if {[catch {main [expr {$argc ? [lindex $argv 0] : "whole"}]} message]} {
    puts stderr "read: $message"
    exit 1
}
