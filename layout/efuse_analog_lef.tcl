# ------------------------------------------------------------
# efuse_analog_lef.tcl   the macro's LEF abstract, written by Magic from its GDS
# ------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#   layout/efuse_analog_lef.tcl   (from the project's root; make lef)
# Every label of the macro's top cell is a pin: they are its ports and no
# more. The supplies are pins of use power and ground; -hide covers the rest
# of the metal with obstructions, as a hard macro's abstract does. The
# layout must hold every pin named here.
crashbackups stop
if {[catch {
    gds readonly true
    gds read build/gds/efuse_analog.gds
    load efuse_analog
    select top cell
    port makeall
    foreach {net use} {VDD power VSS ground SUB ground VNW power} {
        port $net use $use
    }
    # digital pins from and to the sequencer
    set inputs {DIS DISR BEN TS1 TS2 TS5 LCLK}
    for {set i 0} {$i < 16} {incr i} { lappend inputs S$i }
    foreach net $inputs { port $net class input }
    foreach net {Q QB PORN} { port $net class output }
    # the fuses carry the read current out, IREF takes it in: analog, both ways
    set analog {IREF}
    for {set i 0} {$i < 16} {incr i} { lappend analog F$i }
    foreach net $analog { port $net class inout }
    file mkdir build/lef
    lef write build/lef/efuse_analog.lef -hide
    # the abstract says where it comes from
    set file [open build/lef/efuse_analog.lef r]
    set text [read $file]
    close $file
    set file [open build/lef/efuse_analog.lef w]
    puts $file "# efuse_analog.lef: written by layout/efuse_analog_lef.tcl (make lef) from the macro's GDS"
    puts -nonewline $file $text
    close $file
} problem]} {
    puts stderr "efuse_analog_lef: $problem"
    quit -noprompt
    exit 1
}
quit -noprompt
