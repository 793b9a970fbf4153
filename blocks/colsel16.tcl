#!/usr/bin/env tclsh
# ------------------------------------------------------------
# colsel16.tcl   writes colsel16.spice, the 16-way column select
# ------------------------------------------------------------
# usage: tclsh blocks/colsel16.tcl > blocks/colsel16.spice

# junction areas for a 0.34 um diffusion
proc device {name drain gate source bulk type width length {fingers 1} {comment ""}} {
    set w [string trimright $width u]
    set area [format %.4g [expr {$w * 0.34}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.34)}]]
    set line [format "%-8s %-6s %-6s %-4s %-4s %s w=%s l=%s" $name $drain $gate $source $bulk $type $width $length]
    if {$fingers > 1} { append line " ng=$fingers" }
    append line " as=${area}p ad=${area}p ps=${perimeter}u pd=${perimeter}u"
    if {$comment ne ""} { append line " ; $comment" }
    return $line
}

# two starved inverters, no bias current
proc driver {index input middle gate second_n second_p {comments {}}} {
    lassign $comments first_comment rise_comment fall_comment
    lappend lines [device xpa$index $middle $input VDD VNW sg13_lv_pmos 0.15u 0.5u 1 $first_comment]
    lappend lines [device xna$index $middle $input VSS SUB sg13_lv_nmos 0.15u 1u]
    lappend lines [device xpb$index $gate $middle VDD VNW sg13_lv_pmos 0.15u $second_p 1 $rise_comment]
    lappend lines [device xnb$index $gate $middle VSS SUB sg13_lv_nmos 0.15u $second_n 1 $fall_comment]
    return $lines
}

set ports "VDD VSS SUB VNW BL BLS"
for {set i 0} {$i < 16} {incr i} { append ports " F$i" }
for {set i 0} {$i < 16} {incr i} { append ports " S$i" }
append ports " DIS"

puts "* ------------------------------------------------------------"
puts "* colsel16.spice   16-way column select, written by colsel16.tcl"
puts "* ------------------------------------------------------------"
puts ".subckt colsel16 $ports"

# column switches
# The block is drawn (layout/colsel16.py): its wire loads come from
# extraction, so the schematic holds no capacitor.
for {set i 0} {$i < 16} {incr i} {
    puts "* channel $i"
    if {$i == 0} {
        set comments {{slow SB edge, no kick into G} {starved: rise >= 1.5 ns at ff_hot on the drawn G} {starved: fall >= 1.5 ns at ff_hot on the drawn G}}
        set switch_comment "R_on <= 200 ohm at ss_cold; min L leaks least"
    } else {
        set comments {}
        set switch_comment ""
    }
    puts [join [driver $i S$i SB$i G$i 2.6u 0.9u $comments] \n]
    puts [device xsw$i BL G$i F$i SUB sg13_lv_nmos 6u 0.13u 3 $switch_comment]
}

# discharge switch
puts "* discharge switch, same driver with a lighter load"
puts [join [driver dis DIS DISB GDIS 4u 1.6u {{} {L=1.6u: rise as the ladder copy's (0.8u)} {L=4u: fall as the ladder copy's (2.2u)}}] \n]
puts "* The DIS driver's second stage is longer than its copy's in the core's"
puts "* ladder, whose drawn wires load GDIS and DISB some 4 and 6 fF more, so"
puts "* that BL and FORCE are released on the same edge."
puts [device xdis BL GDIS VSS SUB sg13_lv_nmos 2u 0.13u 1 "BL < 20 mV at 15 uA"]

# Kelvin sense of BL
puts "* BL sensed here, at the switches' common drain, on a wire that carries no"
puts "* current: a copy of a ladder sense gate, always on"
puts [device xkn BL VDD BLS SUB sg13_lv_nmos 1u 0.13u]
puts [device xkp BL VSS BLS VNW sg13_lv_pmos 1u 0.13u]
puts ".ends"
