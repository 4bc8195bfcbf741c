lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval channel {
    variable gap 4.0             ;# between the two legs' pin ends, for the HOLD and WAKE bridges
    variable bar_current 15.0    ;# VDDH and VSS bars, mA (review case S4)
    variable switch_clearance 20.0  ;# detector devices to the switches (design review R4)
    variable riser 0.6           ;# metal4 width of the detector's risers
    variable pitch 1.4           ;# between metal4 risers
}

# FLOORPLAN
# Leg 0 is the mirror image of leg 1, with its switches at the channel's
# left end and its pins facing leg 1's across the gap. Both legs' logic
# sits high, and the detector fills the space under it in the middle.

# A box of the leg in the channel: leg 0 is flipped about x = 0 and moved
# right by shift, leg 1 only moved.
proc channel::place_box {box leg shift} {
    lassign $box x1 y1 x2 y2
    if {$leg == 0} {
        return [list [expr {$shift - $x2}] $y1 [expr {$shift - $x1}] $y2]
    }
    return [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
}

proc channel::read_floor {path} {
    if {[catch {open $path} handle]} {
        error "sustim_channel: the leg's floorplan cannot be read: $handle"
    }
    set floor [read $handle]
    close $handle
    foreach key {free switches} {
        if {[catch {dict get $floor $key}]} {
            error "sustim_channel: the leg's floorplan $path has no $key"
        }
    }
    return $floor
}

proc channel::draw {} {
    variable gap
    variable bar_current
    variable switch_clearance
    variable riser
    variable pitch

    set ports [sustim::cell_ports sustim_leg.mag {EN POL HOLD WAKE E VDDH VDDL VSS}]
    set detector [sustim::cell_ports sustim_detector.mag {HOLD WAKE VDDH VDDL VSS}]
    set floor [read_floor sustim_leg.floor]
    sustim::new_cell sustim_channel

    # LEGS
    lassign [dict get $ports bbox] lx1 - lx2
    set shift0 $lx2
    set shift1 [sustim::snap [expr {$lx2 - 2 * $lx1 + $gap}]]
    set shifts [list $shift0 $shift1]
    box values 0um 0um 0um 0um
    getcell sustim_leg h child 0 0 parent ${shift0}um 0um
    identify X0
    box values 0um 0um 0um 0um
    getcell sustim_leg child 0 0 parent ${shift1}um 0um
    identify X1
    set middle [expr {$lx2 - $lx1 + $gap / 2}]

    # a leg's port box in the channel
    set pin [list apply {{ports shifts name leg} {
        channel::place_box [lindex [dict get $ports $name] 1] $leg [lindex $shifts $leg]
    }} $ports $shifts]

    # BRIDGES
    # HOLD and WAKE run on the same tracks in both legs, so a metal3 bridge
    # joins each pair of pins across the gap; the VDDL rails meet there too.
    set bridges [dict create]
    foreach {name layer} {HOLD metal3 WAKE metal3 VDDL metal2} {
        lassign [{*}$pin $name 0] x1 y1
        lassign [{*}$pin $name 1] - - x2 y2
        set bridge [list $x1 $y1 $x2 $y2]
        sustim::paint_box $layer $bridge
        dict set bridges $name $bridge
    }

    # SUPPLY BARS
    # Each bar joins the two legs' supply strips across the whole channel
    # on two layers, half the rail current's width each (1 mA per um of
    # each layer): VDDH on metal3 and metal4 just under the legs' top rails,
    # over their PMOS rows, and VSS on metal2 and metal3 under the legs and
    # the detector.
    set vddh_pins [list [{*}$pin VDDH 0] [{*}$pin VDDH 1]]
    set vss_pins [list [{*}$pin VSS 0] [{*}$pin VSS 1]]
    set left [lindex [lindex $vddh_pins 0] 0]
    set right [lindex [lindex $vddh_pins 1] 2]
    set height [expr {$bar_current / 2}]
    set rails [lindex [{*}$pin VDDL 0] 1]
    set vddh_bar [list $left [expr {$rails - 0.6 - $height}] $right [expr {$rails - 0.6}]]
    foreach layer {metal3 metal4} {
        sustim::paint_box $layer $vddh_bar
    }
    sustim::via_stack -from metal3 -to metal4 -box $vddh_bar -current $bar_current

    # DETECTOR
    # Centred under the two legs' logic, its VDDH rail at the top.
    lassign [dict get $floor free] - - - fy2
    lassign [dict get $detector bbox] dbx1 dby1 dbx2 dby2
    set detector_x [sustim::snap [expr {$middle - ($dbx1 + $dbx2) / 2}]]
    set detector_y [sustim::snap [expr {$fy2 - $dby2}]]
    set outline [sustim::shift_box [dict get $detector bbox] $detector_x $detector_y]
    set room [list [lindex [place_box [dict get $floor free] 0 $shift0] 0] [lindex [place_box [dict get $floor free] 1 $shift1] 2]]
    if {[lindex $outline 0] < [lindex $room 0] || [lindex $outline 2] > [lindex $room 1]} {
        error "sustim_channel: the detector ($outline) is wider than the room under the logic ($room)"
    }
    foreach leg {0 1} shift $shifts {
        foreach core [dict get $floor switches] {
            set distance [sustim::box_distance $outline [place_box $core $leg $shift]]
            if {$distance < $switch_clearance} {
                error "sustim_channel: the detector lies $distance um from a switch of leg $leg, under $switch_clearance"
            }
        }
    }
    box values 0um 0um 0um 0um
    getcell sustim_detector child 0 0 parent ${detector_x}um ${detector_y}um
    identify XDETECT
    set detector_pin [list apply {{detector x y name} {
        sustim::shift_box [lindex [dict get $detector $name] 1] $x $y
    }} $detector $detector_x $detector_y]

    # VSS bar, its top level with the lower of the legs' VSS rails and the
    # detector's, and metal tabs from the others down to it
    lassign [{*}$detector_pin VSS] vx1 vy1 vx2 vy2
    set leg_rail [expr {[lindex [lindex $vss_pins 0] 1] + 1.2}]
    set bar_top [expr {min($leg_rail, $vy2)}]
    set vss_bar [list $left [expr {$bar_top - $height}] $right $bar_top]
    foreach layer {metal2 metal3} {
        sustim::paint_box $layer $vss_bar
    }
    # the cuts stay under the legs' own, at their VSS rails
    set cuts [expr {min($bar_top, [lindex [lindex $vss_pins 0] 1] - 0.3)}]
    sustim::via_stack -from metal2 -to metal3 -box [lreplace $vss_bar 3 3 $cuts] -current $bar_current
    foreach box $vss_pins {
        lassign $box x1 y1 x2
        foreach layer {metal2 metal3} {
            sustim::paint_box $layer [list $x1 [expr {$bar_top - 0.5}] $x2 [expr {$y1 + 1.2}]]
        }
    }
    sustim::paint_box metal2 [list $vx1 [expr {$bar_top - 0.5}] $vx2 $vy2]

    # DETECTOR PINS
    # HOLD and WAKE run on metal3 stubs out of the detector's right end to
    # metal4 risers, up to their legs' tracks and left along them to the
    # bridges. The net on the higher track takes the outer riser, so no
    # riser crosses the other net's run. VDDH rises past both to the bar.
    lassign [{*}$detector_pin HOLD] - - pin_right
    set order [lsort -real -index 1 [list [list HOLD [lindex [dict get $bridges HOLD] 1]] [list WAKE [lindex [dict get $bridges WAKE] 1]]]]
    set column [expr {$pin_right + $pitch}]
    set landing [dict create HOLD [expr {$middle - $gap / 2 + 1.0}] WAKE [expr {$middle + $gap / 2 - 1.0}]]
    foreach entry $order {
        set name [lindex $entry 0]
        lassign [{*}$detector_pin $name] px1 py1 px2 py2
        set y [expr {($py1 + $py2) / 2}]
        sustim::paint_box metal3 [list $px1 $py1 [expr {$column + 0.36}] $py2]
        sustim::via_at metal3 metal4 $column $y 0.72 0.34
        lassign [dict get $bridges $name] - by1 - by2
        set track [expr {($by1 + $by2) / 2}]
        sustim::vertical metal4 $column $y [expr {$track + 0.17}] $riser
        set end [dict get $landing $name]
        sustim::horizontal metal4 $track [expr {$end - 0.17}] $column 0.34
        sustim::via_at metal3 metal4 $end $track 0.72 0.34
        dict set landing $name [list $end $track]
        set column [expr {$column + $pitch}]
    }
    lassign [{*}$detector_pin VDDH] - ry1 rx2 ry2
    set y [expr {($ry1 + $ry2) / 2}]
    sustim::paint_box metal2 [list [expr {$rx2 - 0.5}] $ry1 [expr {$column + $riser / 2}] $ry2]
    sustim::via_at metal2 metal4 $column $y $riser $riser
    sustim::vertical metal4 $column $y [expr {[lindex $vddh_bar 1] + 1.0}] $riser

    # VDDL
    # From the bridge of the legs' VDDL rails down the gap on metal2, under
    # the VDDH bar, to just above the detector. There a metal3 run
    # goes left to a metal4 drop onto the detector's VDDL pin, and a metal4
    # drop in the middle runs on down over the detector to the port.
    lassign [dict get $bridges VDDL] - ry1 - ry2
    set rail_y [expr {($ry1 + $ry2) / 2}]
    set drop $middle
    set above [expr {[lindex $outline 3] + 0.5}]
    sustim::vertical metal2 $drop $rail_y [expr {$above - 0.3}] 0.6
    sustim::via_at metal2 metal3 $drop $above 0.6 0.6
    lassign [{*}$detector_pin VDDL] lx1 ly1 - ly2
    set y [expr {($ly1 + $ly2) / 2}]
    set column [expr {$lx1 + 0.3}]
    sustim::horizontal metal3 $above [expr {$column - 0.3}] [expr {$drop + 0.3}] 0.6
    sustim::via_at metal3 metal4 $column $above 0.6 0.6
    sustim::vertical metal4 $column $above $y $riser
    sustim::via_at metal3 metal4 $column $y 0.72 0.34
    sustim::via_at metal3 metal4 $drop $above 0.6 0.6

    # PORTS
    # HOLD and VDDL come down on metal4 past the VSS bar, for the comparator.
    set pad_y [expr {[lindex $vss_bar 1] - 1.0}]
    lassign [dict get $landing HOLD] hold_x hold_y
    sustim::vertical metal4 $hold_x $hold_y [expr {$pad_y - 0.5}] $riser
    sustim::vertical metal4 $drop $above [expr {$pad_y - 0.5}] $riser
    set index 0
    foreach {name leg port} {EN0 0 EN POL0 0 POL EN1 1 EN POL1 1 POL E0 0 E E1 1 E} {
        set layer [lindex [dict get $ports $port] 0]
        set box [{*}$pin $port $leg]
        sustim::paint_box $layer $box
        sustim::label -layer $layer -name $name -port [incr index] -box [lmap value $box {sustim::snap $value}]
    }
    foreach {name layer x y1 y2 half} [list \
            HOLD metal4 $hold_x [expr {$pad_y - 0.5}] $pad_y [expr {$riser / 2}] \
            VDDH metal4 $middle [lindex $vddh_bar 1] [lindex $vddh_bar 3] 1.0 \
            VDDL metal4 $drop [expr {$pad_y - 0.5}] $pad_y [expr {$riser / 2}] \
            VSS metal3 $middle [lindex $vss_bar 1] [lindex $vss_bar 3] 1.0] {
        set box [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
        sustim::label -layer $layer -name $name -port [incr index] -box [lmap value $box {sustim::snap $value}]
    }
}

# BUILD
sustim::write_cell sustim_channel channel::draw ../gds/sustim_channel.gds
