lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval detector {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable schematic [file join $root cells sustim_detector.spice]
    variable rails {VDDH VDDL VSS}
}

proc detector::draw {} {
    variable schematic
    variable rails

    sustim::new_cell sustim_detector
    set rows [sustim::device_rows -schematic $schematic -subcircuit sustim_detector -rails $rails \
        -exits {VDDL left HOLD right WAKE right VSS right} -reach 1.0]
    set rings [dict get $rows rings]
    set track_y [dict get $rows tracks]

    # RAILS
    lassign [dict get $rings hvp bbox] px1 - px2 py2
    lassign [dict get $rings hvn bbox] nx1 ny1 nx2 -
    set left [expr {min($px1, $nx1)}]
    set right [expr {max($px2, $nx2)}]
    set vss_column [sustim::snap [expr {[dict get $rows right] + 0.5}]]
    set vddh [list $left [expr {$py2 + 1.0}] $right [expr {$py2 + 2.2}]]
    set vss [list $left [expr {$ny1 - 2.2}] [expr {max($right, $vss_column + 0.3)}] [expr {$ny1 - 1.0}]]
    foreach box [list $vddh $vss] {
        sustim::paint_box metal2 [lmap value $box {sustim::snap $value}]
    }
    sustim::ring_drop [dict get $rings hvp sides top] $vddh
    sustim::ring_drop [dict get $rings hvn sides bottom] $vss

    # The gate of the replica PMOS and the timer capacitor reach VSS on a
    # metal2 column past the rows' right end.
    set y [dict get $track_y VSS]
    sustim::vertical metal2 $vss_column [lindex $vss 1] [expr {$y + 0.2}] 0.6
    sustim::via2_at $vss_column $y

    # VDDL
    # The replica PMOS's ring reaches the VDDL track on a metal2 column left of it.
    lassign [dict get $rings lvp bbox] lx1 - lx2 ly2
    set vddl [lmap value [list $lx1 [expr {$py2 + 1.0}] $lx2 [expr {$py2 + 2.2}]] {sustim::snap $value}]
    sustim::paint_box metal2 $vddl
    sustim::ring_drop [dict get $rings lvp sides top] $vddl
    set column [sustim::snap [expr {$lx1 - 0.8}]]
    set y [dict get $track_y VDDL]
    sustim::paint_box metal2 [list [expr {$column - 0.3}] [expr {$y - 0.2}] [lindex $vddl 0] [lindex $vddl 3]]
    sustim::via2_at $column $y

    # LABELS
    set reach [expr {[dict get $rows right] + 1.0}]
    foreach net {HOLD WAKE} port {1 2} {
        set y [dict get $track_y $net]
        sustim::label -layer metal3 -name $net -port $port \
            -box [lmap value [list [expr {$reach - 0.5}] [expr {$y - 0.17}] [expr {$reach + 0.17}] [expr {$y + 0.17}]] {sustim::snap $value}]
    }
    sustim::label -layer metal2 -name VDDH -port 3 -box [lmap value $vddh {sustim::snap $value}]
    set y [dict get $track_y VDDL]
    sustim::label -layer metal3 -name VDDL -port 4 \
        -box [lmap value [list -2.17 [expr {$y - 0.17}] -1.5 [expr {$y + 0.17}]] {sustim::snap $value}]
    sustim::label -layer metal2 -name VSS -port 5 -box [lmap value $vss {sustim::snap $value}]
}

# BUILD
sustim::write_cell sustim_detector detector::draw ../gds/sustim_detector.gds
