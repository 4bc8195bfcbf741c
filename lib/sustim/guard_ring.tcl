# GUARD RING

namespace eval sustim {
    # Clearance from the enclosed box to the inner tap edge, in nm.
    # A p ring may enclose an n ring's well, whose tap sits 0.33 um inside
    # it, and 5 V diffusion in n-well must keep 0.76 um from a p tap
    # (diff/tap.20), so 0.43 um. An n ring with its well only under the
    # ring encloses a p ring and keeps the same 0.76 um from that p tap;
    # the 1.8 V version keeps n diffusion 0.34 um from its well.
    # Every clearance is at least the 0.28 um metal1 space to wide metal.
    variable clearances {
        p,hv 430 p,lv 280
        n,hv,fill 280 n,hv,ring 760
        n,lv,fill 280 n,lv,ring 520
    }
}

proc sustim::guard_ring_defaults {} {
    return {type {} voltage {} box {} width 0.5 well {}}
}

proc sustim::guard_ring_check {parameters} {
    set command guard_ring
    required $command $parameters {type voltage box}
    dict with parameters {}

    choice $command -type $type {p n}
    choice $command -voltage $voltage {hv lv}
    set inside [rectangle $command -box $box]
    set width [size $command -width $width 290]
    if {$type eq "p"} {
        if {$well ne ""} {
            fail $command -well "applies to -type n only, a p tap has no well"
        }
    } else {
        if {$well eq ""} {
            set well fill
        }
        choice $command -well $well {fill ring}
    }
    return [dict create type $type voltage $voltage inside $inside width $width well $well]
}

# Contact positions from one corner contact to the next, at most 0.5 um
# apart and never closer than 0.365 um after snapping.
proc sustim::ring_steps {from to corners} {
    set length [- $to $from]
    set gaps [expr {max(1, ($length + 499) / 500)}]
    if {$length / $gaps < 370} {
        set gaps [expr {max(1, $length / 370)}]
    }
    set steps {}
    set first [expr {$corners ? 0 : 1}]
    set final [expr {$corners ? $gaps : $gaps - 1}]
    for {set index $first} {$index <= $final} {incr index} {
        lappend steps [expr {$from + 5 * round($index * $length / (5.0 * $gaps))}]
    }
    return $steps
}

proc sustim::guard_ring_draw {parameters} {
    variable taps
    variable clearances
    dict with parameters {}
    set tap [dict get $taps $type,$voltage]

    # RING OUTLINE
    set inner [grow $inside [dict get $clearances [join [list $type $voltage {*}$well] ,]]]
    set outer [grow $inner $width]
    lassign $outer x1 y1 x2 y2
    set half [expr {5 * ($width / 10)}]
    set low [expr {$half - 85}]
    set high [expr {$width - $half - 85}]

    # SIDES
    # Left and right contacts run from corner to corner, but keep 0.12 um
    # of tap beyond them along the side (licon.7) when the ring is too
    # narrow to hold that across. Bottom and top fill the span between.
    set first [expr {max($low, 120)}]
    set final [expr {max($high, 120) + 170}]
    set shapes {}
    set cuts {}
    set sides {}
    foreach side {left right bottom top} {
        switch $side {
            left {
                set rectangle [list $x1 $y1 [+ $x1 $width] $y2]
                set steps [ring_steps [+ $y1 $first] [- $y2 $final] 1]
                set places [lmap step $steps {list [+ $x1 $low] $step}]
            }
            right {
                set rectangle [list [- $x2 $width] $y1 $x2 $y2]
                set steps [ring_steps [+ $y1 $first] [- $y2 $final] 1]
                set places [lmap step $steps {list [- $x2 $high 170] $step}]
            }
            bottom {
                set rectangle [list $x1 $y1 $x2 [+ $y1 $width]]
                set steps [ring_steps [+ $x1 $low] [- $x2 $high 170] 0]
                set places [lmap step $steps {list $step [+ $y1 $low]}]
            }
            top {
                set rectangle [list $x1 [- $y2 $width] $x2 $y2]
                set steps [ring_steps [+ $x1 $low] [- $x2 $high 170] 0]
                set places [lmap step $steps {list $step [- $y2 $high 170]}]
            }
        }
        dict set sides $side [box_um $rectangle]
        foreach layer [list [dict get $tap tap] locali metal1] {
            lappend shapes [list $layer {*}$rectangle]
        }
        foreach place $places {
            lassign $place x y
            foreach layer [list [dict get $tap contact] viali] {
                lappend cuts [list $layer $x $y [+ $x 170] [+ $y 170]]
            }
        }
    }

    # N-WELL
    set wells {}
    set enclosure [dict get $tap well]
    if {$enclosure} {
        set enclosure [max $enclosure [expr {([rule nwell_width] - $width + 9) / 10 * 5}]]
        lassign [grow $outer $enclosure] a b c d
        if {$well eq "fill"} {
            lappend wells [list $a $b $c $d]
        } else {
            lassign [grow $inner [- $enclosure]] e f g h
            lappend wells [list $a $b $e $d] [list $g $b $c $d] \
                [list $e $b $g $f] [list $e $h $g $d]
        }
        foreach region $wells {
            lappend shapes [list nwell {*}$region]
        }
    }

    paint_shapes [concat $shapes $cuts]

    set result [dict create \
        bbox [box_um [extent [concat $shapes $cuts]]] \
        inner [box_um $inner] \
        metal [box_um $outer] \
        sides $sides \
        nwell {} \
        cuts [dict create licon [expr {[llength $cuts] / 2}] mcon [expr {[llength $cuts] / 2}]]]
    if {[llength $wells]} {
        dict set result nwell [box_um [extent $wells]]
    }
    return $result
}

proc sustim::guard_ring {args} {
    set parameters [options guard_ring [guard_ring_defaults] $args]
    return [guard_ring_draw [guard_ring_check $parameters]]
}
