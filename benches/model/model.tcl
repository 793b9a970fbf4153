#!/usr/bin/env tclsh
# ------------------------------------------------------------
# model.tcl   model parameters, model flip against transistor flip
# ------------------------------------------------------------
# usage (from the project root, under signoff): tclsh benches/model/model.tcl

source [file join [file dirname [info script]] .. figures.tcl]

set root [pwd]
set here [file join $root benches model]
set kit_cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc main {} {
    global root here kit_cells
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set ::work $::env(SIGNOFF_DIR)
    cd $::work
    set iref 10e-6
    set vdd $::env(SIGNOFF_VDD)

    # Every deck runs the extracted macro in the read path's rig, which
    # $SIGNOFF_NETLIST holds; the blocks are reached at its labelled nets.
    set rig [figures::body [file join $root benches rig.spice]]
    set includes [list $kit_cells [file join $root benches timing.spice]]

    # column switch and discharge switch
    set deck [figures::deck $::work colsel "column select figures" $includes \
        "$rig\n[figures::body [file join $here colsel.spice]]"]
    set colsel [figures::run $deck {r_switch r_switch_75mv r_discharge}]

    # mirror, reference branch and preamp; all of BL's capacitance
    set deck [figures::deck $::work core "core figures" $includes \
        "$rig\n[figures::body [file join $here core.spice]]"]
    set core [figures::run $deck {r_ref_1k r_ref_2k r_ref_5k i_f_1k i_f_2k i_f_5k i_r_1k i_r_2k i_r_5k
        c_bl_macro c_force c_bls_core gain tau_pre_ns}]

    # transistor flip and offset, whole path
    set body "$rig\n.include [file join $root benches sequence.spice]\n[figures::body [file join $here path.spice]]"
    set deck [figures::deck $::work path "transistor flip and offset" $includes $body]
    set path [figures::run $deck {r_tap_1k r_tap_2k r_tap_5k flip_spice_1k flip_spice_2k flip_spice_5k v_offset_mv}]

    # ------------------------------------------------------------
    # model parameters
    # ------------------------------------------------------------
    set r0 [dict get $colsel r_switch]
    set r75 [dict get $colsel r_switch_75mv]
    if {$r75 <= $r0} {
        error "column switch resistance does not rise with its source: $r0, $r75"
    }
    set parameters [dict create]
    dict set parameters k_f [expr {[dict get $core i_f_2k] / $iref}]
    dict set parameters k_r [expr {[dict get $core i_r_2k] / $iref}]
    dict set parameters r_switch $r0
    dict set parameters v_overdrive [expr {0.075 * $r75 / ($r75 - $r0)}]
    dict set parameters r_discharge [dict get $colsel r_discharge]
    foreach tap {1k 2k 5k} {
        dict set parameters r_tap_$tap [dict get $path r_tap_$tap]
        dict set parameters r_dummy_$tap [expr {[dict get $core r_ref_$tap] - [dict get $path r_tap_$tap]}]
    }
    # The preamplifier's input capacitance loads BLS and SENSE alike; with its
    # gates on them directly it is the largest part of either side's load.
    dict set parameters c_bl [expr {[dict get $core c_bl_macro] + [dict get $core c_bls_core]}]
    dict set parameters c_ref [expr {[dict get $core c_force] + [dict get $core c_bls_core]}]
    dict set parameters gain [dict get $core gain]
    dict set parameters tau_preamp [expr {1e-9 * [dict get $core tau_pre_ns]}]
    dict set parameters v_offset [expr {1e-3 * [dict get $path v_offset_mv]}]

    set channel [open [file join $::work model.params] w]
    dict for {name value} $parameters {
        puts $channel [format "%s = %.9e" $name $value]
    }
    close $channel

    # ------------------------------------------------------------
    # model flip in Icarus
    # ------------------------------------------------------------
    set timing [figures::params [file join $root benches timing.spice]]
    set plusargs [list +vdd=$vdd +iref=$iref]
    dict for {name value} $parameters {
        lappend plusargs [format "+%s=%.9e" $name $value]
    }
    foreach name {t_dis_fall t_lclk_rise t_dis_rise t_sel_fall t_lclk_fall t_read} {
        if {![dict exists $timing $name]} {
            error "timing.spice has no $name"
        }
        lappend plusargs [format "+%s=%.6f" $name [expr {1e9 * [dict get $timing $name]}]]
    }
    set program [file join $::work model_flip.vvp]
    exec iverilog -g2012 -Wall -o $program [file join $root rtl efuse_model.sv] [file join $here model_flip.sv] >& [file join $::work iverilog.log]
    exec vvp -N $program {*}$plusargs > [file join $::work model_flip.log] 2>@1
    set model [figures::read [file join $::work model_flip.log] {flip_model_1k flip_model_2k flip_model_5k}]

    # ------------------------------------------------------------
    # figures
    # ------------------------------------------------------------
    dict for {name value} $parameters {
        puts [format "%s = %.6e" $name $value]
    }
    foreach tap {1k 2k 5k} {
        set model_flip [dict get $model flip_model_$tap]
        set spice_flip [dict get $path flip_spice_$tap]
        set tap_value [dict get $path r_tap_$tap]
        puts [format "flip_model_%s_ohm = %.6e" $tap $model_flip]
        puts [format "flip_spice_%s_ohm = %.6e" $tap $spice_flip]
        puts [format "flip_spice_%s_pct = %.4f" $tap [figures::percent $spice_flip $tap_value]]
        puts [format "flip_%s_pct = %.4f" $tap [figures::percent $model_flip $tap_value]]
        puts [format "err_%s_pct = %.4f" $tap [figures::percent $model_flip $spice_flip]]
    }
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
