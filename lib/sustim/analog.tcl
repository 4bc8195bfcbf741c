# MATCHED ROWS

# Pairs of fingers share a drain strip (S g D g S), so a row is described
# by its pairs, one device name each, with dummy fingers at both ends.
proc sustim::row_fingers {pairs dummies} {
    set fingers [lrepeat $dummies dummy]
    foreach pair $pairs {
        lappend fingers $pair $pair
    }
    return [concat $fingers [lrepeat $dummies dummy]]
}

proc sustim::strip_nets {pairs dummies drains source} {
    set nets [lrepeat [expr {2 * [llength $pairs] + 2 * $dummies + 1}] $source]
    set index $dummies
    foreach pair $pairs {
        lset nets [incr index] [dict get $drains $pair]
        incr index
    }
    return $nets
}

# A dummy takes the width of the active finger next to it.
proc sustim::finger_widths {fingers widths} {
    set active [lsearch -all -not -exact $fingers dummy]
    set first [dict get $widths [lindex $fingers [lindex $active 0]]]
    set last [dict get $widths [lindex $fingers [lindex $active end]]]
    set result {}
    foreach finger $fingers {
        if {$finger ne "dummy"} {
            lappend result [dict get $widths $finger]
        } elseif {[llength $result] < [lindex $active 0]} {
            lappend result $first
        } else {
            lappend result $last
        }
    }
    return $result
}

# Via rows of one row of fingers on a bus, as lower edges. A bus that
# holds more levels than one row needs (the source bus of two rows) gives
# the second row the upper levels, 0.14 um further up.
proc sustim::bus_vias {bus_y net row vias levels} {
    lassign [dict get $bus_y $net] low
    set count [min $vias $levels]
    set first [expr {$levels > $vias && $row ? $vias : 0}]
    set result {}
    for {set index $first} {$index < $first + $count} {incr index} {
        lappend result [expr {$low + 30 + 320 * $index + ($index >= $vias ? 140 : 0)}]
    }
    return $result
}

proc sustim::cuts_for_share {current fingers} {
    return [cuts_needed [expr {(2 * $current + $fingers - 1) / $fingers}]]
}

# Checks the cut rule on the narrowest strip, with two fingers' share of a
# device's current through each strip.
proc sustim::check_strip_cuts {command current milliamps fingers width} {
    set needed [cuts_for_share $current $fingers]
    set rows [llength [contact_rows $width]]
    if {$needed > $rows} {
        fail $command -current "of $milliamps mA needs $needed cuts per strip\
            at 0.2 mA each, but a [um $width] um strip holds $rows"
    }
    return $needed
}

proc sustim::matched_draw {plan} {
    variable devices
    dict with plan {}
    set device [dict get $devices $type]
    set contact [dict get $device contact]

    # PITCHES
    # Strips are 0.29 um as in switch_array. Where two widths meet, the
    # wide diffusion steps back 0.075 um from the narrow gate (poly.4) and
    # keeps 0.25 um beyond its own gate (poly.7), so every strip is then
    # 0.35 um and a shared strip's contacts move towards the wide gate.
    set mixed [expr {[llength [lsort -unique [dict values $widths]]] > 1}]
    set strip [expr {$mixed ? 350 : 290}]
    set pitch [expr {$strip + $length}]
    set strap [expr {max(260, min(1000, 10 * (($pitch - 200) / 10)))}]
    set widest [tcl::mathfunc::max {*}[dict values $widths]]
    set rowcount [llength $rows]

    # The second row of a cross sits half a pitch to the right, so its
    # straps pass between the first row's over the buses. They narrow
    # there to keep 0.14 um from their neighbours (met1.2), and a strap
    # narrower than a via1 gets a pad under each via1, which must keep the
    # same space. Contacts moved by two widths bring two straps 0.05 um
    # closer.
    set shift [expr {$rowcount > 1 ? 5 * ($pitch / 10) : 0}]
    set room [expr {min($shift, $pitch - $shift) - ($mixed ? 50 : 0)}]
    set narrow $strap
    if {$rowcount > 1} {
        set narrow [expr {min($strap, 10 * (($room - 140) / 10))}]
        if {$narrow < 260} {
            set narrow [expr {min($narrow, 10 * (($room - 270) / 5))}]
        }
    }

    # LEVELS
    # Beyond the diffusion each gate net has its own level, a row of poly
    # contacts under a li bar, and dummies come first, strapped on metal1
    # to their source strips. Fingers run up to the level of their gate.
    set levels [expr {$dummies ? [concat [list $source] $gate_levels] : $gate_levels}]
    set level_cut [lmap index [lsearch -all $levels *] {expr {$widest + 300 + 360 * $index}}]
    set top [expr {$widest + 300 + 360 * [llength $levels]}]
    set zone [expr {$top + 140}]

    # BUSES
    set spacing 140
    set bus_heights {}
    foreach {key net} $buses {
        set levels_of($net) [expr {$net eq $source && $rowcount > 1 ? 2 * $vias : $vias}]
        set height [expr {$levels_of($net) * 320 + ($levels_of($net) > $vias ? 140 : 0)}]
        if {$net in $gate_levels} {
            set height 320
        }
        set height [expr {max($height, 340, 10 * (([dict get $currents $net] / 1000 + 9) / 10))}]
        if {$height > 3000} {
            set spacing 280
        }
        lappend bus_heights $height
    }
    set bus_y {}
    set cursor $zone
    foreach {key net} $buses height $bus_heights {
        dict set bus_y $net [list $cursor [+ $cursor $height]]
        set cursor [expr {$cursor + $height + $spacing}]
    }
    set zone_top [expr {$cursor - $spacing}]
    set mirror [expr {$zone_top + $zone}]

    # ROWS
    set shapes {}
    set cuts {}
    set gates {}
    set bars {}
    set diffusions {}
    foreach pairs $rows row [lsearch -all $rows *] {
        set local_shapes {}
        set local_cuts {}
        set fingers [row_fingers $pairs $dummies]
        set finger_count [llength $fingers]
        set finger_width [finger_widths $fingers $widths]
        set nets [strip_nets $pairs $dummies $drains $source]
        if {$row} {
            set place [list apply {{shift mirror box} {
                lassign $box x1 y1 x2 y2
                list [+ $x1 $shift] [- $mirror $y2] [+ $x2 $shift] [- $mirror $y1]
            } ::sustim} $shift $mirror]
            set to_local [list apply {{mirror y} {- $mirror $y} ::sustim} $mirror]
        } else {
            set place [list apply {{box} {set box}}]
            set to_local [list apply {{y} {set y}}]
        }

        # strip heights and contact columns
        # Narrow fingers are centred on the wide ones, so both devices
        # share one centre line.
        set heights {}
        set columns {}
        for {set index 0} {$index <= $finger_count} {incr index} {
            set left [expr {$index > 0 ? [lindex $finger_width $index-1] : 0}]
            set right [expr {$index < $finger_count ? [lindex $finger_width $index] : 0}]
            lappend heights [max $left $right]
            set column [expr {$strip == 290 ? 60 : 90}]
            if {$left && $right && $left != $right} {
                set column [expr {$left < $right ? 115 : 65}]
            }
            lappend columns [expr {$index * $pitch + $column}]
        }

        # diffusion and gates
        for {set index 0} {$index < $finger_count} {incr index} {
            set width [lindex $finger_width $index]
            set left [expr {$index * $pitch}]
            set right [expr {$left + 2 * $strip + $length}]
            if {$index > 0 && [lindex $finger_width $index-1] < $width} {
                set left [+ $left 75]
            }
            if {$index < $finger_count - 1 && [lindex $finger_width $index+1] < $width} {
                set right [- $right 75]
            }
            set low [expr {5 * (($widest - $width) / 10)}]
            set diffusion [list [dict get $device diff] $left $low $right [+ $low $width]]
            lappend local_shapes $diffusion
            lappend diffusions [{*}$place [lrange $diffusion 1 end]]

            set finger [lindex $fingers $index]
            set edge [expr {$index * $pitch + $strip}]
            set net [expr {$finger eq "dummy" ? $source : [dict get $gate_nets $finger]}]
            set level [lsearch -exact $levels $net]
            set cut_y [lindex $level_cut $level]
            lappend local_shapes [list poly $edge -130 [+ $edge $length] [+ $cut_y 250]]
            set cut [expr {$edge + 5 * (($length - 170) / 10)}]
            lappend local_cuts [list polycont $cut $cut_y [+ $cut 170] [+ $cut_y 170]]
            if {$finger eq "dummy"} {
                lappend local_shapes [list locali [- $cut 80] $cut_y [+ $cut 250] [+ $cut_y 170]]
                lappend local_cuts [list viali $cut $cut_y [+ $cut 170] [+ $cut_y 170]]
            }
            set gate [{*}$place [list $edge $low [+ $edge $length] [+ $low $width]]]
            lappend gates [list [expr {$finger eq "dummy" ? "dummy" : $finger}] $gate]
        }

        # dummy straps to their source strips
        if {$dummies} {
            set cut_y [lindex $level_cut 0]
            foreach {first last} [list 0 $dummies [- $finger_count $dummies] $finger_count] {
                set left [expr {[lindex $columns $first] + 85 - $strap / 2}]
                set right [expr {[lindex $columns $last] + 85 + $strap / 2}]
                lappend local_shapes [list metal1 $left [- $cut_y 60] $right [+ $cut_y 230]]
            }
        }

        # strips, straps and their vias
        foreach column $columns height $heights net $nets {
            set low [expr {5 * (($widest - $height) / 10)}]
            set rows_of_strip [lmap cut_row [contact_rows $height] {+ $cut_row $low}]
            set first [lindex $rows_of_strip 0]
            set last [expr {[lindex $rows_of_strip end] + 170}]
            lappend local_shapes [list locali $column [- $first 80] [+ $column 170] [+ $last 80]]
            foreach cut_row $rows_of_strip {
                lappend local_cuts [list $contact $column $cut_row [+ $column 170] [+ $cut_row 170]]
                lappend local_cuts [list viali $column $cut_row [+ $column 170] [+ $cut_row 170]]
            }
            set centre [+ $column 85]
            set reach $top
            foreach via [bus_vias $bus_y $net $row $vias $levels_of($net)] {
                set low [{*}$to_local [expr {$row ? $via + 260 : $via}]]
                lappend local_cuts [list via1 [- $centre 130] $low [+ $centre 130] [+ $low 260]]
                if {$narrow < 260} {
                    lappend local_shapes [list metal1 [- $centre 130] [- $low 30] [+ $centre 130] [+ $low 290]]
                }
                set reach [max $reach [+ $low 290]]
            }
            lappend local_shapes [list metal1 [- $centre [/ $strap 2]] [- $first 75] \
                [+ $centre [/ $strap 2]] $top]
            if {$reach > $top} {
                lappend local_shapes [list metal1 [- $centre [/ $narrow 2]] $top \
                    [+ $centre [/ $narrow 2]] $reach]
            }
        }

        # gate levels, as li bars whose ends are set by the columns
        foreach net $gate_levels {
            set cut_y [lindex $level_cut [lsearch -exact $levels $net]]
            dict lappend bars $net [{*}$place [list 0 $cut_y 0 [+ $cut_y 170]]]
        }

        foreach shape $local_shapes {
            lappend shapes [list [lindex $shape 0] {*}[{*}$place [lrange $shape 1 end]]]
        }
        foreach shape $local_cuts {
            lappend cuts [list [lindex $shape 0] {*}[{*}$place [lrange $shape 1 end]]]
        }
    }

    # GATE COLUMNS
    # Every gate net has a metal1 column at each end, joining its li bars
    # to its bus and, for a diode, to the tied drain bus.
    lassign [extent $shapes] content_left - content_right -
    set outer [expr {[llength $gate_levels] * 430}]
    set left_edge [- $content_left $outer]
    set right_edge [+ $content_right $outer]
    foreach net $gate_levels index [lsearch -all $gate_levels *] {
        set offset [expr {140 + $index * 430}]
        foreach centre [list [expr {$content_left - $offset - 145}] [expr {$content_right + $offset + 145}]] {
            set spans {}
            foreach bar [dict get $bars $net] {
                lassign $bar - low - high
                lappend cuts [list viali [- $centre 85] $low [+ $centre 85] $high]
                lappend spans [- $low 60] [+ $high 60]
            }
            foreach tied [concat [list $net] [expr {[dict exists $ties $net] ? [dict get $ties $net] : {}}]] {
                foreach via [bus_vias $bus_y $tied 0 1 1] {
                    lappend cuts [list via1 [- $centre 130] $via [+ $centre 130] [+ $via 260]]
                    lappend spans [- $via 30] [+ $via 290]
                }
            }
            lappend shapes [list metal1 [- $centre 145] [tcl::mathfunc::min {*}$spans] \
                [+ $centre 145] [tcl::mathfunc::max {*}$spans]]
        }
        foreach bar [dict get $bars $net] {
            lassign $bar - low - high
            lappend shapes [list locali [expr {$content_left - $offset - 290}] $low \
                [expr {$content_right + $offset + 290}] $high]
        }
    }

    # BUS BOXES
    set result_buses {}
    foreach {key net} $buses {
        lassign [dict get $bus_y $net] low high
        set box [list $left_edge $low $right_edge $high]
        lappend shapes [list metal2 {*}$box]
        dict set result_buses $key $box
    }

    # N-WELL
    set nwell {}
    if {[dict get $device well]} {
        set nwell [nwell_around [extent $diffusions] [dict get $device well]]
        lappend shapes [list nwell {*}$nwell]
    }

    # PLACEMENT
    set placed {}
    foreach shape [concat $shapes $cuts] {
        lassign $shape layer x1 y1 x2 y2
        lappend placed [list $layer [+ $x1 $x] [+ $y1 $y] [+ $x2 $x] [+ $y2 $y]]
    }
    paint_shapes $placed

    # CENTROIDS
    set fingers {}
    set moments {}
    foreach gate $gates {
        lassign $gate name box
        lassign [shift_box $box $x $y] x1 y1 x2 y2
        lappend fingers [list $name [box_um [list $x1 $y1 $x2 $y2]]]
        if {$name ne "dummy"} {
            set area [expr {double($x2 - $x1) * ($y2 - $y1)}]
            dict lappend moments $name [list $area [expr {$area * ($x1 + $x2) / 2}] [expr {$area * ($y1 + $y2) / 2}]]
        }
    }
    set centroids {}
    foreach name $names {
        lassign {0.0 0.0 0.0} area sum_x sum_y
        foreach moment [dict get $moments $name] {
            lassign $moment part along_x along_y
            set area [expr {$area + $part}]
            set sum_x [expr {$sum_x + $along_x}]
            set sum_y [expr {$sum_y + $along_y}]
        }
        dict set centroids $name [list [um [expr {round($sum_x / $area * 10) / 10.0}]] \
            [um [expr {round($sum_y / $area * 10) / 10.0}]]]
    }

    set inner [lmap shape $placed {
        if {[lindex $shape 0] eq "metal2"} continue
        set shape
    }]
    set layers {}
    foreach shape $placed {
        dict incr layers [lindex $shape 0]
    }
    set result [dict create \
        bbox [box_um [extent $placed]] \
        core [box_um [extent $inner]] \
        nwell {} \
        pitch [um $pitch] \
        centroids $centroids \
        fingers $fingers \
        cuts [dict create \
            licon [expr {[dict exists $layers $contact] ? [dict get $layers $contact] : 0}] \
            mcon [dict get $layers viali] \
            via1 [dict get $layers via1] \
            polycont [dict get $layers polycont] \
            strip $vias]]
    foreach {key net} $buses {
        dict set result $key [list metal2 [box_um [shift_box [dict get $result_buses $key] $x $y]]]
    }
    if {$nwell ne ""} {
        dict set result nwell [box_um [shift_box $nwell $x $y]]
    }
    return $result
}

proc sustim::dummy_count {command value} {
    if {![string is integer -strict $value] || $value < 0 || $value > 100} {
        fail $command -dummies "must be a whole number from 0 to 100, got \"$value\""
    }
    return [expr {int($value)}]
}

# CC PAIR

proc sustim::cc_pair_defaults {} {
    return {type {} w {} l {} units {} pattern row dummies 1 x {} y {} current 0.2}
}

proc sustim::cc_pair_check {parameters} {
    variable devices
    set command cc_pair
    required $command $parameters {type w l units x y}
    dict with parameters {}

    choice $command -type $type {nfet_g5v0d10v5 pfet_g5v0d10v5}
    set device [dict get $devices $type]
    if {[catch {llength $w} count] || $count < 1 || $count > 2} {
        fail $command -w "must be one width or a list of two, got \"$w\""
    }
    set widths [lmap value $w {size $command -w $value [dict get $device wmin] $type}]
    lassign [concat $widths $widths] width_a width_b
    set length [size $command -l $l [dict get $device lmin] $type]
    choice $command -pattern $pattern {row cross}
    set units [whole $command -units $units]
    if {$units % 4} {
        fail $command -units "of $units is not a multiple of 4, which the $pattern pattern needs\
            to give each device two pairs of fingers for every four"
    }
    set dummies [dummy_count $command $dummies]
    set x [on_grid $command -x [number $command -x $x]]
    set y [on_grid $command -y [number $command -y $y]]
    set milliamps $current
    set current [current $command -current $current]
    set vias [check_strip_cuts $command $current $milliamps $units [min $width_a $width_b]]

    return [dict create type $type widths [dict create a $width_a b $width_b] length $length \
        units $units pattern $pattern dummies $dummies x $x y $y current $current vias $vias]
}

# Pairs follow A B B A along a row, and the second row of a cross swaps
# A and B, so each device is centred on the array in both directions.
proc sustim::cc_pair_draw {parameters} {
    dict with parameters {}
    set count [expr {$pattern eq "row" ? $units : $units / 2}]
    set first {}
    for {set index 0} {$index < $count} {incr index} {
        lappend first [expr {$index % 4 in {0 3} ? "a" : "b"}]
    }
    set rows [list $first]
    if {$pattern eq "cross"} {
        lappend rows [string map {a b b a} $first]
    }
    set plan [dict create type $type length $length widths $widths rows $rows \
        dummies $dummies source S drains {a DA b DB} gate_nets {a GA b GB} \
        gate_levels {GA GB} ties {} vias $vias names {a b} x $x y $y \
        buses {source S drain_a DA drain_b DB gate_a GA gate_b GB} \
        currents [dict create S [* 2 $current] DA $current DB $current GA 0 GB 0]]
    set result [matched_draw $plan]
    dict set result centroid_a [dict get $result centroids a]
    dict set result centroid_b [dict get $result centroids b]
    dict unset result centroids
    return $result
}

proc sustim::cc_pair {args} {
    set parameters [options cc_pair [cc_pair_defaults] $args]
    return [cc_pair_draw [cc_pair_check $parameters]]
}

# MIRROR

proc sustim::mirror_defaults {} {
    return {type {} w {} l {} ratio {} units 1 diode 0 dummies 1 x {} y {} current 0.2}
}

# Half of each branch's pairs fill the left half of the row, each branch
# placed where it is furthest behind its share, and the right half is the
# mirror image. A branch with an odd number of pairs takes the middle, so
# at most one branch may have one.
proc sustim::mirror_pattern {counts} {
    set halves [lmap count $counts {expr {$count / 2}}]
    set total [+ {*}$halves]
    set placed [lrepeat [llength $counts] 0]
    set left {}
    for {set step 1} {$step <= $total} {incr step} {
        set best -1
        foreach half $halves done $placed branch [lsearch -all $counts *] {
            set behind [expr {$half * $step - $done * $total}]
            if {$done < $half && ($best < 0 || $behind > $lead)} {
                lassign [list $branch $behind] best lead
            }
        }
        lappend left $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set middle {}
    foreach count $counts branch [lsearch -all $counts *] {
        if {$count % 2} {
            lappend middle $branch
        }
    }
    return [concat $left $middle [lreverse $left]]
}

proc sustim::mirror_check {parameters} {
    variable devices
    set command mirror
    required $command $parameters {type w l ratio x y}
    dict with parameters {}

    choice $command -type $type {nfet_g5v0d10v5 pfet_g5v0d10v5}
    set device [dict get $devices $type]
    set width [size $command -w $w [dict get $device wmin] $type]
    set length [size $command -l $l [dict get $device lmin] $type]
    if {[catch {llength $ratio} count] || $count < 2} {
        fail $command -ratio "must be a list of two or more whole numbers, got \"$ratio\""
    }
    foreach step $ratio {
        if {![string is integer -strict $step] || $step < 1 || $step > 1000} {
            fail $command -ratio "must hold whole numbers from 1 to 1000, got \"$step\" in \"$ratio\""
        }
    }
    set units [whole $command -units $units]
    set counts [lmap step $ratio {expr {int($step) * $units}}]
    if {[+ {*}$counts] > 5000} {
        fail $command -units "gives [+ {*}$counts] pairs in one row, more than 5000"
    }
    set odd {}
    foreach count $counts branch [lsearch -all $counts *] {
        if {$count % 2} {
            lappend odd $branch
        }
    }
    if {[llength $odd] > 1} {
        fail $command -ratio "$ratio with -units $units gives branches [join $odd {, }] an odd\
            number of pairs, but only one branch can take the middle pair; use an even -units"
    }
    set branches [llength $counts]
    if {$diode ne "" && (![string is integer -strict $diode] || $diode < 0 || $diode >= $branches)} {
        fail $command -diode "must be a branch from 0 to [expr {$branches - 1}] or empty, got \"$diode\""
    }
    set dummies [dummy_count $command $dummies]
    set x [on_grid $command -x [number $command -x $x]]
    set y [on_grid $command -y [number $command -y $y]]
    set milliamps $current
    set current [current $command -current $current]
    set vias [check_strip_cuts $command $current $milliamps [* 2 $units] $width]

    return [dict create type $type width $width length $length counts $counts \
        ratio [lmap step $ratio {expr {int($step)}}] diode $diode dummies $dummies \
        x $x y $y current $current vias $vias]
}

proc sustim::mirror_draw {parameters} {
    dict with parameters {}
    set branches [lsearch -all $counts *]
    set drains {}
    set buses {source S gate G}
    set currents [dict create S [expr {[+ {*}$ratio] * $current}] G 0]
    foreach branch $branches step $ratio {
        dict set drains $branch D$branch
        lappend buses drain_$branch D$branch
        dict set currents D$branch [expr {$step * $current}]
    }
    set ties [expr {$diode eq "" ? {} : [list G [list D[expr {int($diode)}]]]}]
    set plan [dict create type $type length $length rows [list [mirror_pattern $counts]] \
        widths [dict create {*}[concat {*}[lmap branch $branches {list $branch $width}]]] \
        dummies $dummies source S drains $drains \
        gate_nets [dict create {*}[concat {*}[lmap branch $branches {list $branch G}]]] \
        gate_levels G ties $ties vias $vias names $branches x $x y $y \
        buses $buses currents $currents]
    set result [matched_draw $plan]
    dict set result centroids [lmap branch $branches {dict get $result centroids $branch}]
    return $result
}

proc sustim::mirror {args} {
    set parameters [options mirror [mirror_defaults] $args]
    return [mirror_draw [mirror_check $parameters]]
}
