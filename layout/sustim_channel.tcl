lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval channel {
    variable gap 2.0             ;# between the two legs' rail ends
    variable bar_current 15.0    ;# VDDH and VSS bars, mA (review case S4)
    variable switch_clearance 20.0  ;# detector devices above the switches (design review R4)
}

# Leg 1 is the mirror image of leg 0 about x = mirror.
proc channel::mirror_box {box mirror} {
    lassign $box x1 y1 x2 y2
    return [list [expr {2 * $mirror - $x2}] $y1 [expr {2 * $mirror - $x1}] $y2]
}

# The detector is drawn upside down with its origin at x, y.
proc channel::flip_box {box x y} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$y - $y2}] [expr {$x + $x2}] [expr {$y - $y1}]]
}

# One net from the detector's right end to both legs' outer ends: a metal3
# stub from each pin, out to a drop point past the detector's pin by
# detector_reach and before leg 0's pin by leg_reach. Returns the drop points.
proc channel::pin_stubs {detector_pin leg_pin detector_reach leg_reach x y mirror} {
    lassign [flip_box $detector_pin $x $y] dx1 dy1 dx2 dy2
    sustim::paint_box metal3 [list $dx1 $dy1 [expr {$dx2 + $detector_reach}] $dy2]
    set drops [list [list [expr {$dx2 + $detector_reach}] [expr {($dy1 + $dy2) / 2}]]]
    lassign $leg_pin px1 py1 px2 py2
    set stub [list [expr {$px1 - $leg_reach}] $py1 $px2 $py2]
    sustim::paint_box metal3 $stub
    lappend drops [list [lindex $stub 0] [expr {($py1 + $py2) / 2}]]
    lassign [mirror_box $stub $mirror] mx1 my1 mx2 my2
    sustim::paint_box metal3 [list $mx1 $my1 $mx2 $my2]
    lappend drops [list $mx2 [expr {($my1 + $my2) / 2}]]
    return $drops
}

proc channel::draw {} {
    variable gap
    variable bar_current
    variable switch_clearance

    set ports [sustim::cell_ports sustim_leg.mag {EN POL HOLD WAKE E VDDH VDDL VSS}]
    set detector [sustim::cell_ports sustim_detector.mag {HOLD WAKE VDDH VDDL VSS}]
    sustim::new_cell sustim_channel

    # LEGS
    set right [lindex [dict get $ports bbox] 2]
    set mirror [expr {$right + $gap / 2}]
    box values 0um 0um 0um 0um
    getcell sustim_leg child 0 0 parent 0 0
    identify X0
    set origin [sustim::snap [expr {2 * $mirror}]]
    getcell sustim_leg h child 0 0 parent ${origin}um 0um
    identify X1

    # SUPPLY BARS
    # Each bar joins the two legs' supply strips over the switches.
    set bars [dict create]
    foreach name {VDDH VSS} {
        lassign [dict get $ports $name] layer box
        set other [mirror_box $box $mirror]
        lassign $box x1 y1 x2 y2
        lassign $other - - ox2
        set height [expr {max($bar_current, $y2 - $y1)}]
        if {$name eq "VDDH"} {
            set bar [list $x1 [expr {$y2 - 1.2}] $ox2 [expr {$y2 - 1.2 + $height}]]
        } else {
            set bar [list $x1 [expr {$y1 + 1.2 - $height}] $ox2 [expr {$y1 + 1.2}]]
        }
        sustim::paint_box metal3 $bar
        dict set bars $name $bar
    }

    # DETECTOR
    # The detector is wider than a leg's logic, so it sits over the middle
    # of the channel, flipped so that its VDDH rail faces the VDDH bar, with
    # its devices the switches' clearance above the legs. A metal3 tab joins
    # the rail to the bar.
    lassign [dict get $ports VDDL] - rail
    lassign [dict get $detector bbox] dbx1 dby1 dbx2 dby2
    lassign [dict get $detector VDDH] - detector_rail
    lassign $detector_rail drx1 dry1 drx2 dry2
    set leg_top [lindex [dict get $ports bbox] 3]
    set detector_x [sustim::snap [expr {$mirror - ($dbx1 + $dbx2) / 2}]]
    set detector_y [sustim::snap [expr {$leg_top + $switch_clearance - 2.2 + $dry1}]]
    box values 0um 0um 0um 0um
    getcell sustim_detector v child 0 0 parent ${detector_x}um ${detector_y}um
    identify XDETECT
    set detector_top [lindex [flip_box [dict get $detector bbox] $detector_x $detector_y] 3]
    lassign [flip_box $detector_rail $detector_x $detector_y] rx1 ry1 rx2 ry2
    lassign [dict get $bars VDDH] bx1 - bx2 by2
    if {$ry1 < $by2} {
        error "sustim_channel: the detector's VDDH rail at $ry1 dips into the VDDH bar"
    }
    set tab [list [expr {max($rx1, $bx1)}] [expr {$by2 - 1.0}] [expr {min($rx2, $bx2)}] $ry2]
    sustim::paint_box metal3 $tab
    sustim::via_stack -from metal2 -to metal3 -box [list [lindex $tab 0] $ry1 [lindex $tab 2] $ry2]

    # detector VSS, on a metal4 riser from the leg's VSS rail
    lassign [flip_box [lindex [dict get $detector VSS] 1] $detector_x $detector_y] vx1 vy1 vx2 vy2
    set column [expr {$vx1 + 0.6}]
    set bottom [expr {[lindex [dict get $ports bbox] 1] + 0.6}]
    sustim::via_at metal2 metal4 $column $bottom 0.6 0.6
    sustim::via_at metal2 metal4 $column [expr {($vy1 + $vy2) / 2}] 0.6 0.6
    sustim::vertical metal4 $column $bottom [expr {($vy1 + $vy2) / 2}] 0.6

    # HOLD
    # A metal4 trunk above the channel carries HOLD from the detector's
    # right end to the HOLD pins at the two legs' outer ends. HOLD is also
    # a port, for the comparator's shifters in the stimulator.
    set drops [pin_stubs [lindex [dict get $detector HOLD] 1] [lindex [dict get $ports HOLD] 1] \
        0.7 1.0 $detector_x $detector_y $mirror]

    # detector VDDL, on metal3 to the leg's VDDL riser
    lassign [flip_box [lindex [dict get $detector VDDL] 1] $detector_x $detector_y] dx1 dy1 dx2 dy2
    set riser [expr {([lindex $rail 0] + [lindex $rail 2]) / 2}]
    sustim::paint_box metal3 [list [expr {$riser - 1.0}] $dy1 $dx2 $dy2]

    # VDDL STRAP
    # The two VDDL rails sit at the far ends and are joined above the VDDH
    # bar and the detector.
    lassign [dict get $ports VDDL] layer box
    set other [mirror_box $box $mirror]
    set level [expr {max([lindex [dict get $bars VDDH] 3], $detector_top) + 1.0}]
    foreach end [list $box $other] {
        lassign $end x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        sustim::via_stack -from metal2 -to metal3 -box [lmap value $end {sustim::snap $value}]
        sustim::paint_box metal3 [list [expr {$middle - 1.0}] $y1 [expr {$middle + 1.0}] [expr {$level + 1.2}]]
    }
    set strap [list [lindex $box 0] $level [lindex $other 2] [expr {$level + 1.2}]]
    sustim::paint_box metal3 $strap
    dict set bars VDDL $strap

    # WAKE
    # Both legs' WAKE pins and the detector's, on metal4 drops to a metal3
    # trunk above the VDDL strap. The legs' drops lie outside the HOLD
    # trunk's ends and the detector's right of its HOLD drop.
    set wake_y [expr {$level + 1.85}]
    set wake_drops [pin_stubs [lindex [dict get $detector WAKE] 1] [lindex [dict get $ports WAKE] 1] \
        1.8 2.1 $detector_x $detector_y $mirror]
    foreach drop $wake_drops {
        lassign $drop x y
        sustim::via_at metal3 metal4 $x $y 0.72 0.34
        sustim::vertical metal4 $x $y $wake_y 0.6
        sustim::via_at metal3 metal4 $x $wake_y 0.6 0.6
    }
    set ends [lsort -real [lmap drop $wake_drops {lindex $drop 0}]]
    sustim::horizontal metal3 $wake_y [expr {[lindex $ends 0] - 0.3}] [expr {[lindex $ends end] + 0.3}] 0.6

    # hold trunk
    # The pads at the pins are a track high, since the other net's stub may
    # pass under them on the next track.
    set trunk [expr {$level + 3.0}]
    foreach drop $drops {
        lassign $drop x y
        sustim::via_at metal3 metal4 $x $y 0.72 0.34
        sustim::vertical metal4 $x $y [expr {$trunk + 0.3}] 0.6
    }
    set ends [lsort -real [lmap drop $drops {lindex $drop 0}]]
    sustim::horizontal metal4 $trunk [expr {[lindex $ends 0] - 0.3}] [expr {[lindex $ends end] + 0.3}] 0.6

    # PORTS
    set index 0
    foreach {name leg port} {EN0 0 EN POL0 0 POL EN1 1 EN POL1 1 POL E0 0 E E1 1 E} {
        lassign [dict get $ports $port] layer box
        if {$leg} {
            set box [mirror_box $box $mirror]
        }
        sustim::paint_box $layer $box
        sustim::label -layer $layer -name $name -port [incr index] -box [lmap value $box {sustim::snap $value}]
    }
    set middle [expr {([lindex $ends 0] + [lindex $ends end]) / 2}]
    set box [list [expr {$middle - 1.0}] [expr {$trunk - 0.3}] [expr {$middle + 1.0}] [expr {$trunk + 0.3}]]
    sustim::label -layer metal4 -name HOLD -port [incr index] -box [lmap value $box {sustim::snap $value}]
    foreach name {VDDH VDDL VSS} {
        set bar [dict get $bars $name]
        lassign $bar x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        set box [list [expr {$middle - 1.0}] $y1 [expr {$middle + 1.0}] $y2]
        sustim::label -layer metal3 -name $name -port [incr index] -box [lmap value $box {sustim::snap $value}]
    }
}

# BUILD
sustim::write_cell sustim_channel channel::draw ../gds/sustim_channel.gds
