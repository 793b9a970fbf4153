#!/usr/bin/env tclsh
# ------------------------------------------------------------
# powerup.tcl   power-up with EN high: power-on reset, sequencer, read path
# ------------------------------------------------------------
# usage (from the project root, under signoff): tclsh benches/powerup.tcl
#
# Runs benches/powerup.sp twice on the extracted macro. The first run has no
# sequencer: the pins hold the sequencer's reset state, and it gives PORN's
# release in each power-up (a 1 ms ramp from 0 V, then off and a 1 us ramp)
# and the start-up figures. The second run puts the RTL sequencer in the
# loop with EN high from the start and the clock in a burst from 1 us before
# each release, and reads the row once after each: every clock edge is a
# time step of the whole macro, and a clock through the 1 ms ramp would cost
# hours. A release that the first run does not find leaves its power-up
# without a read, counted as 32 errors.

source [file join [file dirname [info script]] figures.tcl]

# clock cycles a burst: 1 us before the release, the whole sequence after
# it (2.1 us), and 1 us more
set n_burst 210

proc main {} {
    global n_burst
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set benches [file join $root benches]
    set work $::env(SIGNOFF_DIR)
    set kit_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set sequencer [file join $root build efuse_seq.vvp]
    foreach path [list $kit_cells $sequencer] {
        if {![file isfile $path]} {
            error "missing $path"
        }
    }
    cd $work
    set includes [list $kit_cells [file join $benches timing.spice]]
    set rig [figures::body [file join $benches rig.spice]]
    set deck_body [figures::body [file join $benches powerup.sp]]

    # releases and start-up, no sequencer
    set body "$rig\n[figures::body [file join $benches reset_pins.spice]]\n.csparam clocked = 0\n$deck_body"
    set deck [figures::deck $work release "power-up, the power-on reset's releases" $includes $body]
    set first [figures::run $deck {startup_fails release_1ms_v release_1us_v t_release_a t_release_b} {trelease tagain}]
    foreach name {startup_fails release_1ms_v release_1us_v} {
        puts [format "%s = %.6e" $name [dict get $first $name]]
    }

    # reads after each release, the sequencer in the loop
    set missing 0
    foreach name {t_release_a t_release_b} {
        if {[dict get $first $name] < 0} {
            incr missing
        }
    }
    if {$missing > 0} {
        puts "powerup: $missing release(s) not found, no read run"
        puts [format "errors = %.6e" [expr {32.0 * $missing}]]
        return
    }
    # d_cosim takes the sequencer through a link in the run folder (ngspice
    # lowercases the deck's strings; read.tcl does the same)
    set link [file join $work efuse_seq.vvp]
    file delete $link
    file link -symbolic $link $sequencer
    set read_rig [string map [list {$ROOT/build/efuse_seq.vvp} ./efuse_seq.vvp] \
        [figures::body [file join $benches read_rig.spice]]]
    if {[string first {$ROOT} $read_rig] >= 0} {
        error "read_rig.spice names a project path other than the sequencer's"
    }
    set bursts [format ".csparam clocked = 1\n.csparam t_burst_a = %.12g\n.csparam t_burst_b = %.12g\n.csparam n_burst = %d" \
        [expr {[dict get $first t_release_a] - 1e-6}] [expr {[dict get $first t_release_b] - 1e-6}] $n_burst]
    set body "$rig\n$read_rig\n$bursts\n$deck_body"
    set deck [figures::deck $work powerup "power-up with EN high, the sequencer in the loop" $includes $body]
    set second [figures::run $deck {errors t_release_a t_release_b} {trelease tagain tdone}]
    # the bursts must hold the releases of the second run
    foreach name {t_release_a t_release_b} {
        set shift [expr {abs([dict get $second $name] - [dict get $first $name])}]
        if {$shift > 0.5e-6} {
            error "$name moved by [format %.3g $shift] s between the runs: the clock burst missed it"
        }
    }
    puts [format "errors = %.6e" [dict get $second errors]]
}

if {$argc > 0} {
    puts stderr "powerup: no arguments"
    exit 1
}
if {[catch main message]} {
    puts stderr "powerup: $message"
    exit 1
}
