lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval stimulator {
    variable spacing 6.1         ;# channel's lower edge to the comparator's upper edge
    variable vddl_track 2.2      ;# VDDL jog, below the channel's VSS bar
    variable hold_track 3.1      ;# HOLD jog
    variable gap_track 4.5       ;# input jogs
    variable left_hold 3.8       ;# HOLD riser, left of the channel's input pins and the comparator
    variable left_vddl 6.8       ;# VDDL riser, left of the channel's input pins and the comparator
    variable supply_width 1.0
}

proc stimulator::draw {} {
    variable spacing
    variable vddl_track
    variable hold_track
    variable gap_track
    variable left_hold
    variable left_vddl
    variable supply_width

    set channel [sustim::cell_ports sustim_channel.mag {EN0 POL0 EN1 POL1 E0 E1 HOLD VDDH VDDL VSS}]
    set comparator [sustim::cell_ports sustim_comparator.mag {INP INN CMP_EN CMP_STROBE CMP_OUT HOLD VDDH VDDL VSS}]
    sustim::new_cell sustim_stimulator

    # CHANNEL
    box values 0um 0um 0um 0um
    getcell sustim_channel child 0 0 parent 0 0
    identify XCHANNEL
    lassign [lindex [dict get $channel VSS] 1] - bar_bottom

    # COMPARATOR
    # The comparator sits below the channel's VSS bar, its lowest shape,
    # with its inputs centred between the two electrode straps, which lie at
    # the channel's ends, so its transistors are far from the switches
    # (rules/spacing.py measures it).
    lassign [lindex [dict get $channel E0] 1] e0x1 - e0x2
    lassign [lindex [dict get $channel E1] 1] e1x1 - e1x2
    lassign [lindex [dict get $comparator INP] 1] px1 - px2 ptop
    lassign [lindex [dict get $comparator INN] 1] nx1 - nx2
    set centre [expr {($e0x2 + $e1x1) / 2}]
    set x [sustim::snap [expr {$centre - ($px1 + $nx2) / 2}]]
    set y [sustim::snap [expr {$bar_bottom - $spacing - $ptop}]]
    box values 0um 0um 0um 0um
    getcell sustim_comparator child 0 0 parent ${x}um ${y}um
    identify XCOMPARATOR
    set place [list $x $y]

    # INPUTS
    # E0 and E1 drop on metal4 from the middle of their straps and jog on
    # metal3 below the VSS bar to the comparator's input risers.
    set track [expr {$bar_bottom - $gap_track}]
    foreach {strap pin} {E0 INP E1 INN} {
        lassign [lindex [dict get $channel $strap] 1] sx1 sy1 sx2 sy2
        set column [expr {($sx1 + $sx2) / 2}]
        set middle [expr {($sy1 + $sy2) / 2}]
        sustim::via_at metal3 metal4 $column $middle 1.0 1.0
        sustim::vertical metal4 $column $middle $track 1.0
        sustim::via_at metal3 metal4 $column $track 1.0 1.0
        lassign [sustim::shift_box [lindex [dict get $comparator $pin] 1] {*}$place] rx1 ry1 rx2 ry2
        set riser [expr {($rx1 + $rx2) / 2}]
        sustim::horizontal metal3 $track $column [expr {$riser + ($strap eq "E0" ? 0.3 : -0.3)}] 0.6
        sustim::paint_box metal3 [list $rx1 $ry1 $rx2 [expr {$track + 0.3}]]
    }

    # VDDH AND VSS
    # Each runs on a metal4 column from its bar in the channel to the
    # comparator's rail, VDDH at the rail's left end, down past the
    # channel's left leg, and VSS at its right end and across the
    # comparator, which has no metal4. The VDDH bar has metal4 of its own.
    foreach {name end} {VDDH 0 VSS 2} {
        lassign [dict get $channel $name] layer box
        lassign $box - by1 - by2
        lassign [sustim::shift_box [lindex [dict get $comparator $name] 1] {*}$place] rx1 ry1 rx2 ry2
        set column [expr {$end == 0 ? $rx1 + 2.0 : $rx2 - 2.0}]
        set top [expr {($by1 + $by2) / 2}]
        set bottom [expr {($ry1 + $ry2) / 2}]
        if {$layer ne "metal4"} {
            sustim::via_at $layer metal4 $column $top $supply_width $supply_width
        }
        sustim::vertical metal4 $column $top $bottom $supply_width
        sustim::via_at metal2 metal4 $column $bottom $supply_width $supply_width
    }

    # HOLD AND VDDL
    # The channel brings both down on metal4 pads under its VSS bar. Each
    # drops to a metal3 track of its own above the input jogs, runs left to
    # a metal4 riser left of the comparator, and down to the comparator's pin.
    lassign [lindex [dict get $channel EN0] 1] edge
    set edge [expr {min($edge, [lindex [sustim::shift_box [dict get $comparator bbox] {*}$place] 0])}]
    foreach {name track_y riser} [list HOLD [expr {$bar_bottom - $hold_track}] [expr {$edge - $left_hold}] \
            VDDL [expr {$bar_bottom - $vddl_track}] [expr {$edge - $left_vddl}]] {
        lassign [lindex [dict get $channel $name] 1] px1 py1 px2 py2
        set column [expr {($px1 + $px2) / 2}]
        sustim::vertical metal4 $column $py2 [expr {$track_y - 0.3}] [expr {$px2 - $px1}]
        sustim::via_at metal3 metal4 $column $track_y 0.6 0.6
        sustim::horizontal metal3 $track_y [expr {$riser - 0.3}] [expr {$column + 0.3}] 0.6
        sustim::via_at metal3 metal4 $riser $track_y 0.6 0.6
        if {$name eq "HOLD"} {
            lassign [sustim::shift_box [lindex [dict get $comparator HOLD] 1] {*}$place] - hy1 hx2 hy2
            set pin_y [expr {($hy1 + $hy2) / 2}]
            sustim::vertical metal4 $riser $track_y $pin_y 0.6
            sustim::via_at metal3 metal4 $riser $pin_y 0.6 0.6
            sustim::horizontal metal3 $pin_y $riser $hx2 0.34
        } else {
            lassign [sustim::shift_box [lindex [dict get $comparator VDDL] 1] {*}$place] lx1 ly1 lx2 ly2
            set rail_y [expr {($ly1 + $ly2) / 2}]
            sustim::vertical metal4 $riser $track_y $rail_y $supply_width
            sustim::via_at metal3 metal4 $riser $rail_y $supply_width $supply_width
            set joint [expr {$lx1 + 2.0}]
            sustim::horizontal metal3 $rail_y $riser $joint $supply_width
            sustim::via_at metal2 metal3 $joint $rail_y $supply_width $supply_width
        }
    }

    # PORTS
    set index 0
    foreach {names ports offset} [list {EN0 POL0 EN1 POL1} $channel {0 0} \
            {CMP_EN CMP_STROBE CMP_OUT} $comparator $place {E0 E1 VDDH VDDL VSS} $channel {0 0}] {
        foreach name $names {
            lassign [dict get $ports $name] layer box
            set box [lmap value [sustim::shift_box $box {*}$offset] {sustim::snap $value}]
            sustim::paint_box $layer $box
            sustim::label -layer $layer -name $name -port [incr index] -box $box
        }
    }
}

# BUILD
sustim::write_cell sustim_stimulator stimulator::draw ../gds/sustim_stimulator.gds
