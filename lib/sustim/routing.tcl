# VIA STACK

namespace eval sustim {
    variable metals {locali metal1 metal2 metal3 metal4}

    # Contact to local interconnect for each layer below it, with the two
    # ways of meeting the one-direction enclosures of the layer and of li.
    variable bottoms {
        poly {polycont {{80 50} {50 80}}}
        psubdiff {psubdiffcont {{120 0} {0 120}}}
        nsubdiff {nsubdiffcont {{120 0} {0 120}}}
        mvpsubdiff {mvpsubdiffcont {{120 0} {0 120}}}
        mvnsubdiff {mvnsubdiffcont {{120 0} {0 120}}}
    }

    # N taps get an n-well, with the enclosure of their entry in taps.
    variable tap_wells {nsubdiff n,lv mvnsubdiff n,hv}

    # Source and drain diffusion is contacted by switch_array, with its gates.
    variable device_diffusions {ndiff pdiff mvndiff mvpdiff}

    # Cut between each metal and the one above, with its drawn size,
    # space and margins.
    variable levels {
        locali {viali mcon 170 190 {{60 30} {30 60}}}
        metal1 {via1 via1 260 60 {{30 0} {0 30}}}
        metal2 {via2 via2 280 120 {{45 25} {25 45}}}
        metal3 {via3 via3 320 80 {{30 5} {5 30}}}
    }
}

proc sustim::via_stack_defaults {} {
    return {from {} to {} box {} current 0.2}
}

proc sustim::via_stack_check {parameters} {
    variable metals
    variable bottoms
    variable device_diffusions
    set command via_stack
    required $command $parameters {from to box}
    dict with parameters {}

    if {$from in $device_diffusions} {
        fail $command -from "$from is source or drain diffusion, which must come with its\
            gates and a tap within 15 um (LU.2, LU.3); draw it with switch_array"
    }
    set layers [concat [dict keys $bottoms] $metals]
    choice $command -from $from $layers
    choice $command -to $to $metals
    set bottom [expr {$from in $metals ? [lsearch $metals $from] : -1}]
    set top [lsearch $metals $to]
    if {$top <= $bottom} {
        fail $command -to "must be above -from $from, got $to"
    }
    set area [rectangle $command -box $box]
    set milliamps $current
    set current [current $command -current $current]

    lassign $area x1 y1 x2 y2
    if {[string match *subdiff $from] && ($x2 - $x1) * ($y2 - $y1) < [rule tap_area]} {
        fail $command -box "is below the minimum area of a tap, 0.07011 um2 (nsd.10b, psd.10b)"
    }
    foreach layer [lrange $metals [max $bottom 0] $top] {
        set name [dict get {locali li metal1 m1 metal2 m2 metal3 m3 metal4 m4} $layer]
        if {min($x2 - $x1, $y2 - $y1) < [rule ${name}_width]
                || ($x2 - $x1) * ($y2 - $y1) < [rule ${name}_area]} {
            fail $command -box "is below the minimum width or area of $layer"
        }
    }
    return [dict create from $from to $to area $area current $current milliamps $milliamps]
}

# Largest array of one cut type in the box, trying both ways round for
# the one-direction enclosure.
proc sustim::cut_array {area layer size space margins} {
    lassign $area x1 y1 x2 y2
    set best {}
    foreach margin $margins {
        lassign $margin margin_x margin_y
        set columns [cut_row [+ $x1 $margin_x] [expr {$x2 - $x1 - 2 * $margin_x}] $size $space]
        set rows [cut_row [+ $y1 $margin_y] [expr {$y2 - $y1 - 2 * $margin_y}] $size $space]
        if {[llength $columns] * [llength $rows] > [llength $best]} {
            set best {}
            foreach column $columns {
                foreach row $rows {
                    lappend best [list $layer $column $row [+ $column $size] [+ $row $size]]
                }
            }
        }
    }
    return $best
}

proc sustim::via_stack_draw {parameters} {
    variable metals
    variable bottoms
    variable levels
    variable taps
    variable tap_wells
    dict with parameters {}

    # LEVELS
    set plan {}
    if {$from ni $metals} {
        lassign [dict get $bottoms $from] layer margins
        lappend plan [list licon $layer 170 170 $margins]
        set layers [list $from]
        set start 0
    } else {
        set layers {}
        set start [lsearch $metals $from]
    }
    set stop [lsearch $metals $to]
    lappend layers {*}[lrange $metals $start $stop]
    foreach layer [lrange $metals $start [- $stop 1]] {
        lassign [dict get $levels $layer] type name size space margins
        lappend plan [list $name $type $size $space $margins]
    }

    # CUTS
    set needed [cuts_needed $current]
    set shapes [lmap layer $layers {list $layer {*}$area}]
    set counts {}
    foreach level $plan {
        lassign $level name type size space margins
        set array [cut_array $area $type $size $space $margins]
        if {[llength $array] == 0} {
            fail via_stack -box "holds no $name cut"
        }
        if {[llength $array] < $needed} {
            fail via_stack -current "of $milliamps mA needs $needed $name\
                cuts at 0.2 mA each, but the box holds [llength $array]"
        }
        lappend shapes {*}$array
        dict set counts $name [llength $array]
    }

    # N-WELL
    if {[dict exists $tap_wells $from]} {
        set enclosure [dict get $taps [dict get $tap_wells $from] well]
        lappend shapes [list nwell {*}[nwell_around $area $enclosure]]
    }
    paint_shapes $shapes
    return $counts
}

proc sustim::via_stack {args} {
    set parameters [options via_stack [via_stack_defaults] $args]
    return [via_stack_draw [via_stack_check $parameters]]
}

# STRAP

proc sustim::strap_defaults {} {
    return {layer {} from {} to {} width {} current {}}
}

proc sustim::strap_check {parameters} {
    set command strap
    required $command $parameters {layer from to width}
    dict with parameters {}

    choice $command -layer $layer {metal1 metal2 metal3}
    set name [dict get {metal1 m1 metal2 m2 metal3 m3} $layer]
    lassign [point $command -from $from] x1 y1
    lassign [point $command -to $to] x2 y2
    set width [size $command -width $width [rule ${name}_width] $layer]
    if {$x1 != $x2 && $y1 != $y2} {
        fail $command -to "must share x or y with -from for a straight strap, got {$to} from {$from}"
    }
    if {$x1 == $x2 && $y1 == $y2} {
        fail $command -to "is the same point as -from"
    }

    # 1 mA per um of width is our own rule, well inside the kit's ratings.
    if {$current ne ""} {
        set milliamps $current
        set current [current $command -current $current]
        if {$width * 1000 < $current} {
            fail $command -width "of [um $width] um is too narrow for\
                $milliamps mA at 1 mA per um"
        }
    }

    set half [expr {5 * ($width / 10)}]
    set box [list [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) - $half + $width}] [expr {max($y1, $y2) - $half + $width}]]
    lassign $box left bottom right top
    if {($right - $left) * ($top - $bottom) < [rule ${name}_area]} {
        fail $command -to "gives a strap below the minimum area of $layer"
    }
    return [dict create layer $layer box $box]
}

proc sustim::strap_draw {parameters} {
    dict with parameters {}
    paint_shapes [list [list $layer {*}$box]]
    return [box_um $box]
}

proc sustim::strap {args} {
    set parameters [options strap [strap_defaults] $args]
    return [strap_draw [strap_check $parameters]]
}

# LABEL

proc sustim::label_defaults {} {
    return {layer {} box {} name {} port {}}
}

proc sustim::label_check {parameters} {
    set command label
    required $command $parameters {layer box name}
    dict with parameters {}

    choice $command -layer $layer {locali metal1 metal2 metal3 metal4 metal5}
    set area [rectangle $command -box $box]
    if {![regexp {^[^\s]+$} $name]} {
        fail $command -name "must be one word, got \"$name\""
    }
    if {$port ne ""} {
        set port [whole $command -port $port]
    }
    return [dict create layer $layer area $area name $name port $port]
}

proc sustim::label_draw {parameters} {
    dict with parameters {}
    set saved [save_box]
    box values {*}[lmap value $area {string cat [um $value] um}]

    # Magic's label is reached as magic::label, because sustim::label hides
    # the plain name and Magic does not answer to ::label.
    magic::label $name c $layer
    if {$port ne ""} {
        port make $port
    }
    restore_box $saved
    if {$port ne ""} {
        if {[catch {port $name index} index] || $index != $port} {
            fail label -port "$port was not made, another label may sit under -box"
        }
    }
    return
}

proc sustim::label {args} {
    set parameters [options label [label_defaults] $args]
    label_draw [label_check $parameters]
    return
}
