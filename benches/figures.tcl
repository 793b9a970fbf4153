# ------------------------------------------------------------
# figures.tcl   figure parsing and deck assembly for the command benches
# ------------------------------------------------------------

namespace eval figures {}

# "name = number" lines of a log, later lines winning
# A line that names a wanted figure but holds no number is an error, so a
# garbled log never passes as a missing or zero figure.
proc figures::read {path wanted} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $wanted} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$path: $name is not a number: $value"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "$path: no figure $name"
        }
    }
    return $values
}

# ".param name = value" lines of a SPICE include, SI suffixes read
proc figures::params {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([a-z]*)\s*$} $line -> name number suffix]} {
            continue
        }
        set suffix [string tolower $suffix]
        if {$suffix eq ""} {
            set factor 1.0
        } elseif {[dict exists $scale $suffix]} {
            set factor [dict get $scale $suffix]
        } else {
            error "$path: unknown suffix in $line"
        }
        dict set values $name [expr {$number * $factor}]
    }
    return $values
}

# percent deviation of a value from its reference
proc figures::percent {value reference} {
    if {$reference == 0} {
        error "zero reference"
    }
    return [expr {100.0 * ($value / $reference - 1.0)}]
}

# SPICE lines of a file without its .include lines
proc figures::body {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase {^\s*\.include\s} $line]} {
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# deck in a run folder: title, corner header and netlist, then the given
# includes and body
proc figures::deck {folder name title includes body} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    foreach include $includes {
        puts $channel ".include $include"
    }
    puts $channel $body
    close $channel
    return $path
}

# ngspice on a deck, then its wanted figures
# Any error line voids the run, except a failed measure that the deck
# expects and names in may_fail.
# ngspice's messages go to their own file: written to the same file as the
# printed figures, a message could land inside a figure's line, as one did
# in a fault run (r_ref_2k of the model bench at ff_hot).
proc figures::run {deck wanted {may_fail {}}} {
    set log [file rootname $deck].log
    set messages [file rootname $deck].messages
    if {[catch {exec ngspice -b $deck > $log 2> $messages} message]} {
        error "ngspice failed on $deck: $message"
    }
    set text ""
    foreach path [list $log $messages] {
        set channel [open $path r]
        append text [::read $channel] \n
        close $channel
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\w+)} $line -> measure] && $measure in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*error\y|simulation interrupted|not available or has zero length|offset: } $line]} {
            error "$log: $line"
        }
    }
    return [figures::read $log $wanted]
}
