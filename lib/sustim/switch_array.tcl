# SWITCH ARRAY

proc sustim::switch_array_defaults {} {
    return {type {} w {} l {} fingers 1 m 1 x {} y {} current 0.2 gatepin top}
}

proc sustim::switch_array_check {parameters} {
    variable devices
    set command switch_array
    required $command $parameters {type w l x y}
    dict with parameters {}

    choice $command -type $type [dict keys $devices]
    set device [dict get $devices $type]
    set width [size $command -w $w [dict get $device wmin] $type]
    set length [size $command -l $l [dict get $device lmin] $type]
    set fingers [whole $command -fingers $fingers]
    set units [whole $command -m $m]
    if {$fingers * $units > 10000} {
        fail $command -m "gives [expr {$fingers * $units}] gates in one row, more than 10000"
    }
    set x [on_grid $command -x [number $command -x $x]]
    set y [on_grid $command -y [number $command -y $y]]
    set milliamps $current
    set current [current $command -current $current]
    choice $command -gatepin $gatepin {top bottom}

    # CUTS PER STRIP
    # An inner strip serves two gates and an end strip one, so the worst
    # strip carries two gates' share of the current.
    set gates [expr {$fingers * $units}]
    set rows [llength [contact_rows $width]]
    set share [expr {($current * min($gates, 2) + $gates - 1) / $gates}]
    set needed [cuts_needed $share]
    if {$needed > $rows} {
        fail $command -current "of $milliamps mA needs $needed\
            cuts per strip at 0.2 mA each, but a [um $width] um strip holds $rows"
    }

    return [dict create type $type width $width length $length gates $gates \
        x $x y $y current $current milliamps $milliamps needed $needed gatepin $gatepin]
}

# Licon, mcon and via1 share rows on a 0.36 um pitch, so every stack of
# cuts lines up, with 0.04 um of diffusion beyond the outer cuts.
proc sustim::contact_rows {width} {
    return [cut_row 40 [expr {$width - 80}] 170 190]
}

proc sustim::switch_array_draw {parameters} {
    variable devices
    dict with parameters {}
    set device [dict get $devices $type]
    set contact [dict get $device contact]

    # PLAN
    # Strips are 0.29 um so that each contact sits 0.06 um from its gates
    # and from the outer diffusion edge. Above the diffusion the poly bar
    # runs from 0.22 to 0.55 um, its contacts and li from 0.30 to 0.47 um
    # and the gate strap from 0.24 to 0.53 um. The source bus ends 0.34 um
    # below the diffusion, and the strip straps end 0.075 um past their
    # outer cuts, which keeps drain straps 0.3 um from the source bus.
    set strip 290
    set pitch [expr {$strip + $length}]
    set strap [expr {max(260, min(1000, 10 * (($pitch - 200) / 10)))}]
    set right [expr {$gates * $pitch + $strip}]
    set rows [contact_rows $width]
    set first [lindex $rows 0]
    set last [expr {[lindex $rows end] + 170}]
    set left_edge [expr {$strip / 2 - $strap / 2}]
    set right_edge [expr {$gates * $pitch + $strip / 2 + $strap / 2}]

    # BUS HEIGHTS
    # Buses follow our own strap rule of 1 mA per um (see strap). Up to
    # 0.5 mA the source bus is metal1 below the diffusion. Above that it is
    # a metal2 bus, fed through via1 from a metal1 collector under the
    # source strips, and the drain bus grows from the diffusion towards the
    # gate. Neither metal2 bus then widens the core that a tap ring must
    # enclose, so the ring stays within the kit's 15 um tap reach (LU.2,
    # LU.3) at any current, and may run under the buses.
    set bus [expr {max(500, 10 * (($current / 1000 + 9) / 10))}]
    set heavy [expr {$bus > 500}]
    set fit [expr {($bus - 320) / 360 + 1}]
    set vias [expr {min([llength $rows], max($needed, $fit, 1))}]
    set start [expr {([llength $rows] - $vias) / 2}]
    set via_rows [lrange $rows $start [expr {$start + $vias - 1}]]
    set middle [expr {5 * ($width / 10)}]
    set drain_low [expr {min([lindex $via_rows 0] - 75, $middle - $bus / 2)}]
    set drain_high [expr {max([lindex $via_rows end] + 245, $middle + $bus / 2)}]
    set source_top -340
    set collector 500
    set collector_cuts {}
    if {$heavy} {
        set drain_low [expr {max($drain_low, $first - 75)}]
        set drain_high [expr {max($drain_high, $drain_low + $bus)}]
        set columns [llength [cut_row [+ $left_edge 30] [expr {$right_edge - $left_edge - 60}] 260 60]]
        set total [cuts_needed $current]
        set layers [expr {($total + $columns - 1) / $columns}]
        set collector [expr {max(500, 260 + ($layers - 1) * 320)}]
        set collector_box [list $left_edge [- $source_top $collector] $right_edge $source_top]
        set collector_cuts [cut_array $collector_box via1 260 60 {{30 0}}]
        if {[llength $collector_cuts] < $total} {
            fail switch_array -current "of $milliamps mA needs $total via1 cuts\
                under the source strips, but the collector holds [llength $collector_cuts]"
        }
    }
    set gate_low [expr {$width + 240}]

    # TAP REACH
    # Every point of the diffusion must lie within reach of the top or the
    # bottom side of a ring drawn around the core.
    set core_low [expr {min(-130, $source_top - $collector)}]
    set core_high [expr {$width + 550}]
    set reach 13500
    if {$core_high - $core_low > 2 * $reach} {
        set message "makes the core [um [- $core_high $core_low]] um tall, but a tap ring\
            reaches only [um $reach] um in from each side (LU.2, LU.3)"
        if {$width + 1390 > 2 * $reach} {
            fail switch_array -w "of [um $width] um $message; use more fingers"
        }
        fail switch_array -current "of $milliamps mA $message"
    }

    # DIFFUSION AND GATES
    set shapes [list [list [dict get $device diff] 0 0 $right $width]]
    set gate_cuts {}
    for {set finger 0} {$finger < $gates} {incr finger} {
        set edge [expr {$finger * $pitch + $strip}]
        lappend shapes [list poly $edge -130 [+ $edge $length] [+ $width 550]]
        lappend gate_cuts [expr {$edge + 5 * (($length - 170) / 10)}]
    }
    set bar_left [expr {[lindex $gate_cuts 0] - 80}]
    set bar_right [expr {[lindex $gate_cuts end] + 250}]
    lappend shapes [list poly $bar_left [+ $width 220] $bar_right [+ $width 550]]
    lappend shapes [list locali $bar_left [+ $width 300] $bar_right [+ $width 470]]

    # STRIPS AND STRAPS
    set cuts {}
    for {set index 0} {$index <= $gates} {incr index} {
        set column [expr {$index * $pitch + 60}]
        set centre [expr {$index * $pitch + $strip / 2}]
        lappend shapes [list locali $column [- $first 80] [+ $column 170] [+ $last 80]]
        if {$index % 2} {
            set bottom [- $first 75]
        } else {
            set bottom [- $source_top $collector]
        }
        lappend shapes [list metal1 [- $centre [/ $strap 2]] $bottom \
            [+ $centre [/ $strap 2]] [+ $last 75]]
        foreach row $rows {
            lappend cuts [list $contact $column $row [+ $column 170] [+ $row 170]]
            lappend cuts [list viali $column $row [+ $column 170] [+ $row 170]]
        }
        if {$index % 2} {
            foreach row $via_rows {
                lappend cuts [list via1 [- $centre 130] [- $row 45] [+ $centre 130] [+ $row 215]]
            }
        }
    }
    foreach cut $gate_cuts {
        lappend cuts [list polycont $cut [+ $width 300] [+ $cut 170] [+ $width 470]]
        lappend cuts [list viali $cut [+ $width 300] [+ $cut 170] [+ $width 470]]
    }

    # BUSES
    set source [list $left_edge [- $source_top $collector] $right_edge $source_top]
    set gate [list $left_edge $gate_low $right_edge [+ $gate_low 290]]
    set drain [list $left_edge $drain_low $right_edge $drain_high]
    lappend shapes [list metal1 {*}$source] [list metal1 {*}$gate] [list metal2 {*}$drain]
    set source_layer metal1
    if {$heavy} {
        set source [list $left_edge [- $source_top [max $bus $collector]] $right_edge $source_top]
        set source_layer metal2
        lappend shapes [list metal2 {*}$source]
        lappend cuts {*}$collector_cuts
    }

    # N-WELL
    set nwell {}
    if {[dict get $device well]} {
        set nwell [nwell_around [list 0 0 $right $width] [dict get $device well]]
        lappend shapes [list nwell {*}$nwell]
    }

    # PLACEMENT
    set flip [expr {$gatepin eq "bottom"}]
    set place [list place_box $x $y $width $flip]
    set placed {}
    foreach shape [concat $shapes $cuts] {
        lappend placed [list [lindex $shape 0] {*}[{*}$place [lrange $shape 1 end]]]
    }
    paint_shapes $placed

    set strips [expr {$gates + 1}]
    set drains [expr {$strips / 2}]
    set rowcount [llength $rows]
    set inner [lmap shape $placed {
        if {[lindex $shape 0] eq "metal2"} continue
        set shape
    }]
    set result [dict create \
        bbox [box_um [extent $placed]] \
        core [box_um [extent $inner]] \
        diff [box_um [{*}$place [list 0 0 $right $width]]] \
        gate [box_um [{*}$place $gate]] \
        source [box_um [{*}$place $source]] \
        source_layer $source_layer \
        drain [box_um [{*}$place $drain]] \
        nwell {} \
        pitch [um $pitch] \
        cuts [dict create \
            licon [expr {$strips * $rowcount}] \
            mcon [expr {$strips * $rowcount}] \
            via1 [expr {$drains * $vias + [llength $collector_cuts]}] \
            polycont $gates \
            strip [dict create licon $rowcount mcon $rowcount via1 $vias]]]
    if {$nwell ne ""} {
        dict set result nwell [box_um [{*}$place $nwell]]
    }
    return $result
}

# Flipping about the diffusion's centre line puts the gate strap below.
proc sustim::place_box {x y width flip rectangle} {
    lassign $rectangle x1 y1 x2 y2
    if {$flip} {
        lassign [list [- $width $y2] [- $width $y1]] y1 y2
    }
    return [list [+ $x1 $x] [+ $y1 $y] [+ $x2 $x] [+ $y2 $y]]
}

proc sustim::switch_array {args} {
    set parameters [options switch_array [switch_array_defaults] $args]
    return [switch_array_draw [switch_array_check $parameters]]
}
