lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval leg {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable schematic [file join $root cells sustim_leg.spice]

    variable rails {VDDH VDDL VSS}
    variable separation 20.0     ;# 1.8 V logic and level shifters to bridge switches (design review R4)
    variable ring_gap 3.0        ;# logic rings to the switches' collector rings
    variable overhang 2.5        ;# logic rings past the rows' last column, at most
    variable switch_current 8.0  ;# average per switch, mA
    variable rail_current 15.0   ;# VDDH, VSS and E at duty 0.8 (review case S4)
    variable collector 2.0       ;# mA injected, and um of collector ring and strap (review T2)
}

# BRIDGE SWITCH
# The gate strap runs on past the device so that its via lands outside the
# drain bus. Two rings follow: own-type tap ring, then the opposite-type
# collector ring at the other rail (design review R4).
proc leg::switch_stack {device x y} {
    variable collector
    set shape [sustim::device_array $device $x $y]
    lassign [dict get $shape gate] gx1 gy1 gx2 gy2
    set extension [list [expr {$gx1 - 2.6}] $gy1 $gx1 $gy2]
    sustim::paint_box metal1 $extension
    set inside [sustim::union_boxes [list [dict get $shape core] $extension]]
    if {[dict get $device polarity] eq "p"} {
        set inner [sustim::guard_ring -type n -voltage hv -well fill -box $inside]
        set outer [sustim::guard_ring -type p -voltage hv -width $collector -box [dict get $inner bbox]]
    } else {
        set inner [sustim::guard_ring -type p -voltage hv -box $inside]
        set outer [sustim::guard_ring -type n -voltage hv -well ring -width $collector -box [dict get $inner bbox]]
    }
    dict set shape extension $extension
    dict set shape inner $inner
    dict set shape outer $outer
    return $shape
}

# LEG
proc leg::draw {} {
    variable schematic
    variable rails
    variable separation
    variable ring_gap
    variable overhang
    variable switch_current
    variable rail_current
    variable collector

    set devices [sustim::orient_devices [sustim::read_devices $schematic sustim_leg] $rails]
    set switches [dict create]
    foreach name [dict keys $devices] {
        set device [dict get $devices $name]
        if {[dict get $device drain] eq "E"} {
            dict set devices $name current $switch_current
            dict set switches [dict get $device polarity] $name
        }
    }
    if {[dict size $switches] != 2} {
        error "sustim_leg: expected one PMOS and one NMOS switch on E, found [dict values $switches]"
    }

    # SWITCH SHAPES
    sustim::new_cell sustim_scratch
    set shapes [dict create]
    dict for {polarity name} $switches {
        dict set shapes $name [switch_stack [dict get $devices $name] 0 0]
    }
    sustim::new_cell sustim_leg
    cellname delete sustim_scratch

    # LOGIC
    # The drivers end the rows, so the switches sit a ring gap past the
    # logic rings, and the gate tracks run on to their columns.
    set inset 0.0
    dict for {polarity name} $switches {
        set shape [dict get $shapes $name]
        lassign [dict get $shape extension] ex1
        lassign [dict get $shape outer bbox] ox1
        set inset [expr {max($inset, $ex1 - $ox1)}]
    }
    set reach [expr {$overhang + $ring_gap + $inset + 1.6}]
    set exits [dict create EN left POL left HOLD left WAKE left]
    dict for {polarity name} $switches {
        dict set exits [dict get $devices $name gate] right
    }
    set rows [sustim::device_rows -schematic $schematic -subcircuit sustim_leg -rails $rails \
        -skip [dict values $switches] -exits $exits -reach $reach]
    set rings [dict get $rows rings]
    set track_y [dict get $rows tracks]
    lassign [dict get $rows channel] channel_low channel_high
    set rings_right [tcl::mathfunc::max {*}[lmap ring [dict values $rings] {lindex [dict get $ring bbox] 2}]]
    if {$rings_right > [dict get $rows right] + $overhang} {
        error "sustim_leg: the logic rings end [expr {$rings_right - [dict get $rows right]}] um past the rows, more than $overhang"
    }
    set switch_x [expr {[dict get $rows right] + $overhang + $ring_gap + $inset - 0.2}]

    # SWITCHES
    # The PMOS stack's top is level with the logic rings' and the NMOS stack
    # hangs below it, so the space under the logic is free down to the
    # leg's bottom (the channel puts the detector there).
    set logic_top [expr {max([lindex [dict get $rings hvp bbox] 3], [lindex [dict get $rings lvp bbox] 3])}]
    set logic_bottom [expr {min([lindex [dict get $rings hvn bbox] 1], [lindex [dict get $rings lvn bbox] 1])}]
    lassign [dict get $shapes [dict get $switches p] outer bbox] - py1 - py2
    set stacks [dict create]
    dict for {polarity name} $switches {
        set shape [dict get $shapes $name]
        lassign [dict get $shape extension] ex1
        lassign [dict get $shape outer bbox] - oy1 - oy2
        set x [expr {$switch_x + 0.2 - $ex1}]
        if {$polarity eq "p"} {
            set y [expr {$logic_top - $oy2}]
        } else {
            set y [expr {$logic_top - ($py2 - $py1) - 0.8 - $oy2}]
        }
        set stack [switch_stack [dict get $devices $name] $x $y]
        dict set stacks $polarity $stack

        # gate column
        set net [dict get $devices $name gate]
        lassign [dict get $stack extension] ex1 ey1 ex2 ey2
        # the two gate columns must not share an x, whatever the track order
        set column [expr {$ex1 + ($polarity eq "p" ? 0.3 : 1.2)}]
        sustim::via_at metal1 metal2 $column [expr {($ey1 + $ey2) / 2}] 0.32 [expr {$ey2 - $ey1}]
        set ty [dict get $track_y $net]
        sustim::vertical metal2 $column [expr {($ey1 + $ey2) / 2}] [expr {$ty + ($ty > $ey1 ? 0.2 : -0.2)}]
        sustim::via2_at $column $ty
    }

    # SEPARATION
    # The 1.8 V devices and the level shifters stay the separation away from
    # the switches (design review R4); the interlock and drivers come closer.
    set far 0
    dict for {name shape} [dict get $rows placed] {
        if {[dict get $devices $name voltage] ne "lv" && ![string match XM?SHIFT* $name]} {
            continue
        }
        incr far
        dict for {polarity stack} $stacks {
            set distance [sustim::box_distance [dict get $shape bbox] [dict get $stack core]]
            if {$distance < $separation} {
                error "sustim_leg: $name lies $distance um from the $polarity switch, under $separation"
            }
        }
    }
    if {!$far} {
        error "sustim_leg: no 1.8 V device or level shifter found to keep from the switches"
    }

    # ELECTRODE
    # A few tall stripes make narrow arrays, so the strap and both drain
    # buses run on to the right over the rings until metal2 and metal3
    # together carry the rail current.
    lassign [dict get $stacks p drain] px1 py1 px2 py2
    lassign [dict get $stacks n drain] nx1 ny1 nx2 ny2
    set ex1 [expr {max($px1, $nx1)}]
    set ex2 [sustim::snap [expr {max(min($px2, $nx2), $ex1 + $rail_current / 2)}]]
    set outer_right [expr {max([lindex [dict get $stacks p outer bbox] 2], [lindex [dict get $stacks n outer bbox] 2])}]
    if {$ex2 > $outer_right - 0.5} {
        error "sustim_leg: the electrode strap would end at $ex2, past the collector rings"
    }
    sustim::paint_box metal2 [list $ex1 $ny1 $ex2 $py2]
    sustim::paint_box metal3 [list $ex1 $ny1 $ex2 $py2]
    sustim::via_stack -from metal2 -to metal3 -box [list $ex1 $py1 $ex2 $py2]
    sustim::via_stack -from metal2 -to metal3 -box [list $ex1 $ny1 $ex2 $ny2]
    set electrode [list $ex1 [expr {$ny2 + 0.5}] $ex2 [expr {$py1 - 0.5}]]

    # RAILS
    # A switch's metal2 source bus runs out over its rings, so the rails
    # clear the whole stack.
    foreach polarity {p n} {
        if {[dict get $stacks $polarity source_layer] ne "metal2"} {
            error "sustim_leg: the $polarity switch source bus is not on metal2"
        }
        set stack [dict get $stacks $polarity]
        dict set stacks $polarity extent [sustim::union_boxes [list [dict get $stack bbox] [dict get $stack outer bbox]]]
    }
    set top [expr {max([lindex [dict get $stacks p extent] 3], $logic_top) + 1.0}]
    set bottom [expr {min([lindex [dict get $stacks n extent] 1], $logic_bottom) - 1.0}]
    # The NMOS collector rises right of the strap, and over its own ring
    # where the NMOS stack is the wider.
    set riser [sustim::snap [expr {max($ex2 + 0.5, [lindex [dict get $stacks n outer sides right] 0])}]]
    set right [expr {max([lindex [dict get $stacks p outer bbox] 2], $riser + $collector) + 1.5}]
    set left_hv [lindex [dict get $rings hvp bbox] 0]
    set lvp [dict get $rings lvp bbox]
    set vddh [list $left_hv $top $right [expr {$top + 1.2}]]
    set vddl [list [lindex $lvp 0] $top [lindex $lvp 2] [expr {$top + 1.2}]]
    # The logic's VSS rail runs under its rings to the PMOS collector
    # column, which carries it down to the switches' VSS rail.
    lassign [dict get $stacks p outer sides left] cx1 - cx2
    set collector_column [expr {($cx1 + $cx2) / 2}]
    set logic_vss [list [lindex [dict get $rings lvn bbox] 0] [expr {$logic_bottom - 2.2}] \
        [expr {$collector_column + $collector / 2}] [expr {$logic_bottom - 1.0}]]
    set vss [list [expr {$collector_column - $collector / 2}] [expr {$bottom - 1.2}] $right $bottom]
    foreach box [list $vddh $vddl $logic_vss $vss] {
        sustim::paint_box metal2 $box
    }

    # ring taps to rails
    sustim::ring_drop [dict get $rings hvp sides top] $vddh
    sustim::ring_drop [dict get $rings lvp sides top] $vddl
    sustim::ring_drop [dict get $rings hvn sides bottom] $logic_vss
    sustim::ring_drop [dict get $rings lvn sides bottom] $logic_vss
    sustim::ring_drop [dict get $stacks p inner sides top] $vddh
    sustim::ring_drop [dict get $stacks n inner sides bottom] $vss

    # switch sources to rails, on metal2 and metal3 for the rail current
    # The metal3 stops 0.5 um short of the drain bus, since the electrode
    # strap above that bus is metal3 too (met3.3d).
    # Both strips are as wide as the electrode strap.
    lassign [dict get $stacks p source] sx1 sy1 sx2 sy2
    set high [list $sx1 $sy1 $ex2 [expr {$top + 1.2}]]
    set high_top [list $sx1 [expr {max($sy1, [lindex [dict get $stacks p drain] 3] + 0.5)}] $ex2 [expr {$top + 1.2}]]
    lassign [dict get $stacks n source] sx1 sy1 sx2 sy2
    set low [list $sx1 [expr {$bottom - 1.2}] $ex2 $sy2]
    set low_top [list $sx1 [expr {$bottom - 1.2}] $ex2 [expr {min($sy2, [lindex [dict get $stacks n drain] 1] - 0.5)}]]
    foreach strip [list $high $low] upper [list $high_top $low_top] {
        if {([lindex $strip 2] - [lindex $strip 0]) * 2 < $rail_current} {
            error "sustim_leg: the supply strip is too narrow for $rail_current mA"
        }
        sustim::paint_box metal2 $strip
        sustim::via_stack -from metal2 -to metal3 -box [lmap value $upper {sustim::snap $value}] -current $rail_current
    }

    # collector rings, on metal2 columns outside the stacks
    lassign [dict get $stacks p outer sides left] cx1 cy1 cx2 cy2
    set column [expr {($cx1 + $cx2) / 2}]
    set tap [list $cx1 [expr {$cy2 - $collector}] $cx2 $cy2]
    sustim::via_stack -from metal1 -to metal2 -box [lmap value $tap {sustim::snap $value}] -current $collector
    sustim::vertical metal2 $column $bottom $cy2 $collector
    # The NMOS collector rises right of the electrode strap and the supply
    # strips, from a metal1 jog off the bottom of its ring.
    lassign [dict get $stacks n outer sides right] cx1 cy1 cx2 cy2
    set column [expr {$riser + $collector / 2}]
    set tap [list $riser $cy1 [expr {$riser + $collector}] [expr {$cy1 + $collector}]]
    sustim::paint_box metal1 [list $cx1 $cy1 [lindex $tap 2] [lindex $tap 3]]
    sustim::via_stack -from metal1 -to metal2 -box [lmap value $tap {sustim::snap $value}] -current $collector
    sustim::vertical metal2 $column $cy1 $top $collector

    # FLOORPLAN
    # The channel fills the box under the logic, between the leg's left end
    # and the PMOS collector column, and keeps its own devices clear of the
    # switches, so both go to sustim_leg.floor beside the .mag.
    set free [list [lindex [dict get $rings lvn bbox] 0] [expr {$bottom - 1.2}] \
        [expr {$collector_column - $collector / 2 - 1.0}] [expr {$logic_bottom - 2.7}]]
    set handle [open sustim_leg.floor w]
    puts $handle [list free $free switches [list [dict get $stacks p core] [dict get $stacks n core]]]
    close $handle

    # LABELS
    set ports {EN POL HOLD WAKE E VDDH VDDL VSS}
    foreach net {EN POL HOLD WAKE} {
        set y [dict get $track_y $net]
        sustim::label -layer metal3 -name $net -port [expr {[lsearch $ports $net] + 1}] \
            -box [lmap value [list -2.17 [expr {$y - 0.17}] -1.5 [expr {$y + 0.17}]] {sustim::snap $value}]
    }
    sustim::label -layer metal3 -name E -port 5 -box [lmap value $electrode {sustim::snap $value}]
    sustim::label -layer metal3 -name VDDH -port 6 -box [lmap value $high_top {sustim::snap $value}]
    sustim::label -layer metal2 -name VDDL -port 7 -box [lmap value $vddl {sustim::snap $value}]
    sustim::label -layer metal3 -name VSS -port 8 -box [lmap value $low_top {sustim::snap $value}]
}

# BUILD
sustim::write_cell sustim_leg leg::draw ../gds/sustim_leg.gds
