lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval detector {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable schematic [file join $root cells sustim_detector.spice]
    variable rails {VDDH VSS}
}

proc detector::draw {} {
    variable schematic
    variable rails

    sustim::new_cell sustim_detector
    set rows [sustim::device_rows -schematic $schematic -subcircuit sustim_detector -rails $rails \
        -exits {VDDL left HOLD right} -reach 1.0]
    set rings [dict get $rows rings]
    set track_y [dict get $rows tracks]

    # RAILS
    lassign [dict get $rings hvp bbox] px1 - px2 py2
    lassign [dict get $rings hvn bbox] nx1 ny1 nx2 -
    set left [expr {min($px1, $nx1)}]
    set right [expr {max($px2, $nx2)}]
    set vddh [list $left [expr {$py2 + 1.0}] $right [expr {$py2 + 2.2}]]
    set vss [list $left [expr {$ny1 - 2.2}] $right [expr {$ny1 - 1.0}]]
    foreach box [list $vddh $vss] {
        sustim::paint_box metal2 [lmap value $box {sustim::snap $value}]
    }
    sustim::ring_drop [dict get $rings hvp sides top] $vddh
    sustim::ring_drop [dict get $rings hvn sides bottom] $vss

    # LABELS
    set reach [expr {[dict get $rows right] + 1.0}]
    set y [dict get $track_y HOLD]
    sustim::label -layer metal3 -name HOLD -port 1 \
        -box [lmap value [list [expr {$reach - 0.5}] [expr {$y - 0.17}] [expr {$reach + 0.17}] [expr {$y + 0.17}]] {sustim::snap $value}]
    sustim::label -layer metal2 -name VDDH -port 2 -box [lmap value $vddh {sustim::snap $value}]
    set y [dict get $track_y VDDL]
    sustim::label -layer metal3 -name VDDL -port 3 \
        -box [lmap value [list -2.17 [expr {$y - 0.17}] -1.5 [expr {$y + 0.17}]] {sustim::snap $value}]
    sustim::label -layer metal2 -name VSS -port 4 -box [lmap value $vss {sustim::snap $value}]
}

# BUILD
sustim::write_cell sustim_detector detector::draw ../gds/sustim_detector.gds
