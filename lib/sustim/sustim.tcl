namespace eval sustim {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    # RULES IN NANOMETRES
    variable rules [dict create \
        li_width 170 m1_width 140 m2_width 140 m3_width 300 m4_width 300 \
        li_area 56100 m1_area 83000 m2_area 67600 m3_area 240000 m4_area 240000 \
        nwell_width 840 tap_area 70110 \
    ]

    variable cut_current 200000       ;# nA per cut, after design review R6
    variable grid_tolerance 0.001     ;# nm, for floating-point sums of grid values

    # DEVICES
    variable devices {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 diff mvndiff
            contact mvndiffc well 0 lmin 500 wmin 420}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 diff mvpdiff
            contact mvpdiffc well 330 lmin 500 wmin 420}
        nfet_01v8 {model sky130_fd_pr__nfet_01v8 diff ndiff
            contact ndiffc well 0 lmin 150 wmin 420}
        pfet_01v8 {model sky130_fd_pr__pfet_01v8 diff pdiff
            contact pdiffc well 180 lmin 150 wmin 420}
    }

    # TAPS
    variable taps {
        p,hv {tap mvpsubdiff contact mvpsubdiffcont well 0}
        n,hv {tap mvnsubdiff contact mvnsubdiffcont well 330}
        p,lv {tap psubdiff contact psubdiffcont well 0}
        n,lv {tap nsubdiff contact nsubdiffcont well 180}
    }
}

# UNITS
proc sustim::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc sustim::nm {value} {
    return [expr {5 * round($value * 200.0)}]
}

proc sustim::um {value} {
    return [expr {$value / 1000.0}]
}

proc sustim::box_um {rectangle} {
    return [lmap value $rectangle {um $value}]
}

# ARGUMENTS
proc sustim::fail {command name message} {
    return -code error -errorcode [list SUSTIM $name] "$command: $name $message"
}

proc sustim::options {command defaults arguments} {
    set parameters $defaults
    set known [lmap key [dict keys $defaults] {string cat - $key}]
    if {[llength $arguments] % 2 && [lindex $arguments end] in $known} {
        fail $command [lindex $arguments end] "needs a value"
    }
    foreach {option value} $arguments {
        if {$option ni $known} {
            fail $command $option "is not an option (expected one of [join $known {, }])"
        }
        dict set parameters [string range $option 1 end] $value
    }
    return $parameters
}

proc sustim::required {command parameters keys} {
    set missing {}
    foreach key $keys {
        if {[dict get $parameters $key] eq ""} {
            lappend missing -$key
        }
    }
    switch [llength $missing] {
        0 {}
        1 {fail $command [lindex $missing 0] "is required"}
        default {
            set names "[join [lrange $missing 0 end-1] {, }] and [lindex $missing end]"
            return -code error -errorcode [list SUSTIM {*}$missing] "$command: $names are required"
        }
    }
}

proc sustim::number {command name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || abs($value) > 1e6} {
        fail $command $name "must be a number, got \"$value\""
    }
    return $value
}

# The minimum is checked on the value as given, before it meets the grid,
# so a size just under a rule is never rounded up onto it.
proc sustim::size {command name value {minimum 5} {what ""}} {
    variable grid_tolerance
    number $command $name $value
    if {$value <= 0} {
        fail $command $name "must be positive, got $value"
    }
    if {$value * 1000.0 < $minimum - $grid_tolerance} {
        set message "of $value um is below the minimum of [um $minimum] um"
        if {$what ne ""} {
            append message " for $what"
        }
        fail $command $name $message
    }
    return [on_grid $command $name $value]
}

# A length or coordinate off the 5 nm grid is refused rather than moved,
# since a silent change of a device size would show up only in LVS.
proc sustim::on_grid {command name value} {
    variable grid_tolerance
    set result [nm $value]
    if {abs($value * 1000.0 - $result) > $grid_tolerance} {
        fail $command $name "of $value um is off the 5 nm grid (the nearest point is [um $result] um)"
    }
    return $result
}

proc sustim::whole {command name value} {
    if {![string is integer -strict $value] || $value < 1 || $value > 10000} {
        fail $command $name "must be a whole number from 1 up, got \"$value\""
    }
    return [expr {int($value)}]
}

proc sustim::choice {command name value choices} {
    if {$value ni $choices} {
        fail $command $name "must be one of [join $choices {, }], got \"$value\""
    }
    return $value
}

# Cuts and buses are sized from the current, so a zero current is refused
# like a zero width. The value is kept to the nearest nA, and a refusal
# quotes it as given rather than rounded.
proc sustim::current {command name value} {
    number $command $name $value
    if {$value <= 0} {
        fail $command $name "must be positive, got $value"
    }
    return [expr {max(1, round($value * 1e6))}]
}

proc sustim::point {command name value} {
    if {[catch {llength $value} count] || $count != 2} {
        fail $command $name "must be a list {x y}, got \"$value\""
    }
    return [lmap coordinate $value {on_grid $command $name [number $command $name $coordinate]}]
}

proc sustim::rectangle {command name value} {
    if {[catch {llength $value} count] || $count != 4} {
        fail $command $name "must be a list {x1 y1 x2 y2}, got \"$value\""
    }
    lassign [lmap coordinate $value {on_grid $command $name [number $command $name $coordinate]}] x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        fail $command $name "must have x2 > x1 and y2 > y1, got \"$value\""
    }
    return [list $x1 $y1 $x2 $y2]
}

# CUT CAPACITY
proc sustim::cuts_needed {current} {
    variable cut_current
    return [expr {($current + $cut_current - 1) / $cut_current}]
}

# GEOMETRY
proc sustim::grow {rectangle distance} {
    lassign $rectangle x1 y1 x2 y2
    return [list [- $x1 $distance] [- $y1 $distance] [+ $x2 $distance] [+ $y2 $distance]]
}

proc sustim::extent {shapes} {
    lassign [lrange [lindex $shapes 0] end-3 end] x1 y1 x2 y2
    foreach shape $shapes {
        lassign [lrange $shape end-3 end] left bottom right top
        set x1 [min $x1 $left]
        set y1 [min $y1 $bottom]
        set x2 [max $x2 $right]
        set y2 [max $y2 $top]
    }
    return [list $x1 $y1 $x2 $y2]
}

# An n-well grown around a box by an enclosure, and out to the minimum
# well width where the box is small.
proc sustim::nwell_around {rectangle enclosure} {
    lassign [grow $rectangle $enclosure] x1 y1 x2 y2
    set wide [expr {max(0, ([rule nwell_width] - ($x2 - $x1) + 9) / 10 * 5)}]
    set tall [expr {max(0, ([rule nwell_width] - ($y2 - $y1) + 9) / 10 * 5)}]
    return [list [- $x1 $wide] [- $y1 $tall] [+ $x2 $wide] [+ $y2 $tall]]
}

# Lower edges of the cuts that fill a length from its start at the
# smallest legal pitch, with the slack split evenly at both ends.
proc sustim::cut_row {start length size space} {
    if {$length < $size} {
        return {}
    }
    set pitch [+ $size $space]
    set count [expr {($length - $size) / $pitch + 1}]
    set span [expr {($count - 1) * $pitch + $size}]
    set offset [expr {$start + 5 * (($length - $span) / 10)}]
    set row {}
    for {set index 0} {$index < $count} {incr index} {
        lappend row [expr {$offset + $index * $pitch}]
    }
    return $row
}

# PAINTING
# The caller's box is kept by hand, since pushbox needs a window.
proc sustim::save_box {} {
    if {[box exists]} {
        return [box values]
    }
    return {}
}

# box values reads in internal units but sets in lambda unless told.
proc sustim::restore_box {saved} {
    if {$saved ne ""} {
        box values {*}[lmap value $saved {string cat $value i}]
    }
}

proc sustim::paint_shapes {shapes} {
    set saved [save_box]
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        box values [um $x1]um [um $y1]um [um $x2]um [um $y2]um
        paint $layer
    }
    restore_box $saved
}

# BOXES FOR LAYOUT SCRIPTS
proc sustim::snap {value} {
    return [um [nm [number snap value $value]]]
}

proc sustim::paint_box {layer box} {
    if {[catch {llength $box} count] || $count != 4} {
        fail paint_box -box "must be a list {x1 y1 x2 y2}, got \"$box\""
    }
    set area [rectangle paint_box -box [lmap value $box {um [nm [number paint_box -box $value]]}]]
    paint_shapes [list [list $layer {*}$area]]
    return [box_um $area]
}

# CELLS
# Magic reads a cell of the same name from the working folder, or keeps
# it from earlier in the session, so a rebuild must drop both to avoid
# starting from the last run's geometry.
proc sustim::new_cell {name} {
    if {$name in [cellname list allcells]} {
        load sustim_new_cell_placeholder
        cellname delete $name
    }
    file delete -force $name.mag
    load $name
    if {"sustim_new_cell_placeholder" in [cellname list allcells]} {
        cellname delete sustim_new_cell_placeholder
    }
}

# Runs a layout script's drawing command, then saves the cell and writes
# its GDS; any error ends Magic with exit status 1 so make stops.
proc sustim::write_cell {name command gds} {
    drc off
    if {[catch {uplevel #0 $command} message]} {
        puts stderr $message
        exit 1
    }
    save $name
    gds write $gds
    quit -noprompt
}
