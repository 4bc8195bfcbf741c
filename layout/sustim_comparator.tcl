lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval comparator {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable schematic [file join $root cells sustim_comparator.spice]
    variable rails {VDDH VDDL VSS}

    # Input pair and mirrors, in the units of the schematic (12 fingers of
    # 16.665 um by 2 um per input device, 2 and 4 fingers in the tail
    # mirror, four per load branch).
    variable input {w 16.665 l 2 units 12}
    variable tail {w 4 l 4 ratio {1 2} units 1}
    variable load {w 2.5 l 10 ratio {1 1} units 2}
    variable analog {XMTAILREF XMTAIL XMTAILDUMMY XMINA XMINB XMINDUMMY XMLOADA XMLOADB XMLOADDUMMY}

    variable gap 4.0             ;# logic rings to analog rings
    variable clearance 0.4       ;# analog rings to the channel
    variable collector 1.0       ;# um of collector ring
}

# ANALOG BLOCKS
# Each block is drawn once at the origin in a scratch cell with its ring,
# so that its place can be found before it is drawn.
proc comparator::blocks {x y} {
    variable input
    variable tail
    variable collector

    set pair [sustim::cc_pair -type pfet_g5v0d10v5 -w [dict get $input w] -l [dict get $input l] \
        -units [dict get $input units] -pattern row -x $x -y $y]
    lassign [dict get $pair bbox] - - pair_right
    set mirror [sustim::mirror -type pfet_g5v0d10v5 -w [dict get $tail w] -l [dict get $tail l] \
        -ratio [dict get $tail ratio] -units [dict get $tail units] -diode 0 \
        -x [sustim::snap [expr {$pair_right + 3.0}]] -y $y]
    set core [sustim::union_boxes [list [dict get $pair core] [dict get $mirror core]]]
    set upper [sustim::guard_ring -type n -voltage hv -well fill -box $core]
    set outer [sustim::guard_ring -type p -voltage hv -width $collector -box [dict get $upper bbox]]
    return [dict create pair $pair tail $mirror upper $upper upper_collector $outer]
}

proc comparator::load_block {x y} {
    variable load
    variable collector
    set mirror [sustim::mirror -type nfet_g5v0d10v5 -w [dict get $load w] -l [dict get $load l] \
        -ratio [dict get $load ratio] -units [dict get $load units] -diode 0 -x $x -y $y]
    set lower [sustim::guard_ring -type p -voltage hv -box [dict get $mirror core]]
    set outer [sustim::guard_ring -type n -voltage hv -well ring -width $collector \
        -box [dict get $lower bbox]]
    return [dict create load $mirror lower $lower lower_collector $outer]
}

proc comparator::measure {} {
    set current [cellname list self]
    sustim::new_cell sustim_scratch
    set shapes [dict merge [blocks 0 0] [load_block 0 0]]
    load $current
    cellname delete sustim_scratch
    return $shapes
}

# WIRES
proc comparator::bus {shape name} {
    return [lindex [dict get $shape $name] 1]
}

# A metal3 riser at x from y1 to y2, with a via2 onto each metal2 bus that it joins.
proc comparator::riser {x y1 y2 buses} {
    sustim::vertical metal3 $x $y1 $y2 0.4
    foreach bus $buses {
        lassign $bus - by1 - by2
        sustim::via_at metal2 metal3 $x [expr {($by1 + $by2) / 2}] 0.8 [expr {min(0.4, $by2 - $by1)}]
    }
}

proc comparator::middle {box} {
    lassign $box x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2}]
}

# COMPARATOR
proc comparator::draw {} {
    variable schematic
    variable rails
    variable analog
    variable gap
    variable clearance

    set shapes [measure]
    sustim::new_cell sustim_comparator

    # LOGIC
    set exits {CMP_EN left CMP_STROBE left HOLD left CMP_OUT left BIASP right OUT1 right DIODE right}
    set rows [sustim::device_rows -schematic $schematic -subcircuit sustim_comparator -rails $rails \
        -skip $analog -exits $exits -reach 0.5]
    set rings [dict get $rows rings]
    set track_y [dict get $rows tracks]
    lassign [dict get $rows channel] channel_low channel_high
    set logic_right [expr {max([lindex [dict get $rings hvp bbox] 2], [lindex [dict get $rings hvn bbox] 2])}]

    # ANALOG PLACEMENT
    # The input pair and the tail mirror share one n-well ring above the
    # channel, and the load mirror has its p ring below it. Both devices are
    # over 20 um wide, so each ring has a collector ring outside it, as the
    # bridge switches have.
    lassign [dict get $shapes upper_collector bbox] ux1 uy1
    lassign [dict get $shapes lower_collector bbox] lx1 - - ly2
    set analog_x [expr {$logic_right + $gap}]
    set upper_x [sustim::snap [expr {$analog_x - $ux1}]]
    set upper_y [sustim::snap [expr {$channel_high + $clearance - $uy1}]]
    set lower_x [sustim::snap [expr {$analog_x - $lx1}]]
    set lower_y [sustim::snap [expr {$channel_low - $clearance - $ly2}]]
    set upper [blocks $upper_x $upper_y]
    set lower [load_block $lower_x $lower_y]
    set pair [dict get $upper pair]
    set tail [dict get $upper tail]
    set load [dict get $lower load]

    # RAILS
    set right [expr {max([lindex [dict get $upper upper_collector bbox] 2], [lindex [dict get $lower lower_collector bbox] 2]) + 1.0}]
    set top [expr {max([lindex [dict get $upper upper_collector bbox] 3], [lindex [dict get $rings hvp bbox] 3],
        [lindex [dict get $rings lvp bbox] 3], [lindex [dict get $pair bbox] 3], [lindex [dict get $tail bbox] 3]) + 1.0}]
    set bottom [expr {min([lindex [dict get $lower lower_collector bbox] 1], [lindex [dict get $rings hvn bbox] 1],
        [lindex [dict get $rings lvn bbox] 1]) - 1.0}]
    # The 5 V-to-1.8 V inverters' well sits at the left of the 5 V block, so
    # the VDDL rail runs on over it and the VDDH rail starts after it.
    set lvp [dict get $rings lvp bbox]
    set island [dict get $rings hvp_VDDL bbox]
    set vddh [list [lindex [dict get $rings hvp bbox] 0] $top $right [expr {$top + 1.2}]]
    set vddl [list [lindex $lvp 0] $top [lindex $island 2] [expr {$top + 1.2}]]
    set vss [list [lindex [dict get $rings lvn bbox] 0] [expr {$bottom - 1.2}] $right $bottom]
    foreach box [list $vddh $vddl $vss] {
        sustim::paint_box metal2 [lmap value $box {sustim::snap $value}]
    }
    sustim::ring_drop [dict get $rings hvp sides top] $vddh
    sustim::ring_drop [dict get $rings lvp sides top] $vddl
    sustim::ring_drop [dict get $rings hvp_VDDL sides top] $vddl
    sustim::ring_drop [dict get $rings hvn sides bottom] $vss
    sustim::ring_drop [dict get $rings lvn sides bottom] $vss
    # The upper ring joins VDDH over the tail mirror, clear of the pair's buses.
    lassign [dict get $upper upper sides top] - ry1 - ry2
    lassign [dict get $tail bbox] - - tail_right
    sustim::ring_drop [list [expr {$tail_right - 4.5}] $ry1 [expr {$tail_right - 0.5}] $ry2] $vddh
    sustim::ring_drop [dict get $lower lower sides bottom] $vss

    # Collector rings, the upper to VSS down its right edge and the lower to
    # VDDH up its left edge, both on metal3 over the channel's metal2 jogs.
    # The load mirror is wider than the upper block, so the VSS column
    # crosses its metal2 buses and may not be drawn on metal2.
    lassign [dict get $upper upper_collector sides right] cx1 cy1 cx2 cy2
    set tap [list $cx1 [expr {$cy1 + 0.5}] $cx2 [expr {$cy1 + 2.5}]]
    sustim::via_stack -from metal1 -to metal3 -box [lmap value $tap {sustim::snap $value}]
    set column [expr {($cx1 + $cx2) / 2}]
    set vss_column [list $column [expr {$cx2 - $cx1}]]
    sustim::vertical metal3 $column [expr {$bottom - 0.6}] [lindex $tap 3] [expr {$cx2 - $cx1}]
    sustim::via_at metal2 metal3 $column [expr {$bottom - 0.6}] [expr {$cx2 - $cx1}] 0.6
    lassign [dict get $lower lower_collector sides left] cx1 cy1 cx2 cy2
    set tap [list $cx1 [expr {$cy2 - 2.5}] $cx2 [expr {$cy2 - 0.5}]]
    sustim::via_stack -from metal1 -to metal3 -box [lmap value $tap {sustim::snap $value}]
    set column [expr {($cx1 + $cx2) / 2}]
    sustim::vertical metal3 $column [lindex $tap 1] [expr {$top + 0.6}] [expr {$cx2 - $cx1}]
    sustim::via_at metal2 metal3 $column [expr {$top + 0.6}] [expr {$cx2 - $cx1}] 0.6

    # tail mirror source to VDDH and load mirror source to VSS
    lassign [bus $tail source] sx1 - sx2
    riser [expr {$sx2 - 0.6}] [middle [bus $tail source]] [expr {$top + 0.6}] [list [bus $tail source] $vddh]
    # The load mirror's source lands on the VSS column where the column
    # crosses its bus. A riser of its own there could fall within a via's
    # spacing of the column when the upper block widens.
    lassign [bus $load source] sx1 - sx2
    lassign $vss_column column width
    if {$column - $width / 2 >= $sx1 && $column + $width / 2 <= $sx2} {
        sustim::via_at metal2 metal3 $column [middle [bus $load source]] $width \
            [expr {min(0.4, [lindex [bus $load source] 3] - [lindex [bus $load source] 1])}]
    } else {
        riser [expr {$sx2 - 0.6}] [expr {$bottom - 0.6}] [middle [bus $load source]] [list [bus $load source] $vss]
    }

    # TAIL
    lassign [bus $pair source] - - px2
    lassign [bus $tail drain_1] tx1
    set link [expr {$tx1 + 0.6}]
    riser $link [expr {[middle [bus $pair source]] + 0.2}] [middle [bus $tail drain_1]] [list [bus $tail drain_1]]
    sustim::horizontal metal3 [middle [bus $pair source]] [expr {$px2 - 0.6}] [expr {$link + 0.2}] 0.4
    sustim::via_at metal2 metal3 [expr {$px2 - 0.6}] [middle [bus $pair source]] 0.8 0.4

    # CHANNEL NETS
    # Each track ends past the logic, jogs on metal2 at its own height to a
    # metal3 riser of its own, and the riser lands on the buses of its net.
    set jogs [dict create \
        DIODE [list [bus $pair drain_a] [bus $load drain_0]] \
        OUT1 [list [bus $pair drain_b] [bus $load drain_1]] \
        BIASP [list [bus $tail gate]]]
    lassign [bus $pair drain_a] ax1
    lassign [bus $load drain_0] bx1
    set x [expr {max($ax1, $bx1) + 0.6}]
    dict for {net buses} $jogs {
        set y [dict get $track_y $net]
        set start [expr {[dict get $rows right] + 0.5}]
        if {$net eq "BIASP"} {
            lassign [bus $tail gate] gx1
            set x [expr {$gx1 + 1.6}]
        }
        sustim::via_at metal2 metal3 $start $y 0.8 0.34
        sustim::horizontal metal2 $y $start $x 0.34
        set ends [lmap bus $buses {middle $bus}]
        set low [tcl::mathfunc::min $y {*}$ends]
        set high [tcl::mathfunc::max $y {*}$ends]
        riser $x [expr {$low - 0.2}] [expr {$high + 0.2}] [concat $buses [list [list $x [expr {$y - 0.17}] $x [expr {$y + 0.17}]]]]
        set x [expr {$x + 1.2}]
    }

    # INPUTS
    # The gate buses rise on metal3 to the top edge, where the stimulator joins E0 and E1.
    set inputs [dict create INP [bus $pair gate_a] INN [bus $pair gate_b]]
    lassign [bus $pair gate_a] gx1 - gx2
    set x [expr {($gx1 + $gx2) / 2 - 1.0}]
    set labels [dict create]
    dict for {net box} $inputs {
        riser $x [middle $box] [expr {$top + 2.4}] [list $box]
        dict set labels $net [list [expr {$x - 0.2}] [expr {$top + 1.8}] [expr {$x + 0.2}] [expr {$top + 2.4}]]
        set x [expr {$x + 2.0}]
    }

    # LABELS
    set ports {INP INN CMP_EN CMP_STROBE CMP_OUT HOLD VDDH VDDL VSS}
    dict for {net box} $labels {
        sustim::label -layer metal3 -name $net -port [expr {[lsearch $ports $net] + 1}] \
            -box [lmap value $box {sustim::snap $value}]
    }
    foreach net {CMP_EN CMP_STROBE CMP_OUT HOLD} {
        set y [dict get $track_y $net]
        sustim::label -layer metal3 -name $net -port [expr {[lsearch $ports $net] + 1}] \
            -box [lmap value [list -2.17 [expr {$y - 0.17}] -1.5 [expr {$y + 0.17}]] {sustim::snap $value}]
    }
    sustim::label -layer metal2 -name VDDH -port 7 -box [lmap value $vddh {sustim::snap $value}]
    sustim::label -layer metal2 -name VDDL -port 8 -box [lmap value $vddl {sustim::snap $value}]
    sustim::label -layer metal2 -name VSS -port 9 -box [lmap value $vss {sustim::snap $value}]
}

# BUILD
sustim::write_cell sustim_comparator comparator::draw ../gds/sustim_comparator.gds
