# DEVICE ROWS

namespace eval sustim {
    variable models {
        sky130_fd_pr__pfet_01v8 {pfet_01v8 lv p}
        sky130_fd_pr__nfet_01v8 {nfet_01v8 lv n}
        sky130_fd_pr__pfet_g5v0d10v5 {pfet_g5v0d10v5 hv p}
        sky130_fd_pr__nfet_g5v0d10v5 {nfet_g5v0d10v5 hv n}
    }
    variable device_parameters {w l m fingers}   ;# all that a device line may give after its model
    variable slot 0.7            ;# pitch of vertical metal2 wires
    variable track 0.7           ;# pitch of metal3 tracks in the channel
    variable row_gap 0.9         ;# between neighbours in a row
    variable block_gap 4.0       ;# between the 1.8 V and 5 V blocks
    variable well_gap 5.0        ;# between rings of one row on different bodies
    variable exit_left -2.0      ;# where left exits end
}

# SCHEMATIC
# Every X line of the subcircuit is a MOS of the kit, with W and L given.
# Any other word on the line is refused, because a parameter that is not
# drawn (nf, for one) would only show up in LVS.
proc sustim::read_devices {path subcircuit} {
    variable models
    variable device_parameters
    set command read_devices
    if {[catch {open $path} handle]} {
        fail $command -schematic "cannot be read: $handle"
    }

    # LINES
    # A continuation line (+) joins the line before, which keeps its number.
    set lines {}
    set number 0
    foreach text [split [read $handle] "\n"] {
        incr number
        if {[string index $text 0] eq "+" && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $text 1 end]"
        } else {
            lappend lines [list $number $text]
        }
    }
    close $handle

    set devices [dict create]
    set inside 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subcircuit} {
            set inside 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        lassign $words name drain gate source body model
        if {![dict exists $models $model]} {
            fail $command -schematic "has $name on $model, which the library does not draw"
        }
        lassign [dict get $models $model] type voltage polarity
        set device [dict create type $type voltage $voltage polarity $polarity \
            drain $drain gate $gate source $source body $body m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=(.*)$} $word -> key value]
                    || [string tolower $key] ni $device_parameters} {
                fail $command -schematic "has $name with \"$word\" on line $number\
                    (\"[join $words]\"), but a device line may give only W, L, m and fingers"
            }
            if {![regexp {^[0-9.eE+-]+$} $value]} {
                fail $command -schematic "has $name with \"$word\", which is not key=number"
            }
            dict set device [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                fail $command -schematic "has $name without [string toupper $key]"
            }
        }

        # gates of W / fingers
        # switch_array would refuse such a gate without naming the device.
        set fingers [expr {[dict exists $device fingers] ? [dict get $device fingers] : 1}]
        if {![string is integer -strict $fingers] || $fingers < 1} {
            fail $command -schematic "has $name with fingers=$fingers, which is not a whole number from 1 up"
        }
        set gate [expr {double([dict get $device w]) / $fingers}]
        if {abs($gate * 1000.0 - [nm $gate]) > 0.001} {
            fail $command -schematic "has $name with W=[dict get $device w] in $fingers fingers,\
                which gives gates of [format %.4g $gate] um, off the 5 nm grid"
        }
        dict set devices $name $device
    }
    if {![dict size $devices]} {
        fail $command -subcircuit "$subcircuit has no devices in $path"
    }
    return $devices
}

# A source on a rail is strapped to its ring, so the rail goes on the source side.
proc sustim::orient_devices {devices rails} {
    dict for {name device} $devices {
        dict with device {}
        if {$drain in $rails && $source ni $rails} {
            dict set devices $name drain $source
            dict set devices $name source $drain
        }
    }
    return $devices
}

# PORTS OF A SAVED CELL
# Port boxes and the bounding box of a cell's .mag, in um. A .mag is in
# 0.01 um units unless its magscale line says otherwise.
proc sustim::cell_ports {path names} {
    set command cell_ports
    if {[catch {open $path} handle]} {
        fail $command -path "cannot be read: $handle"
    }
    set text [read $handle]
    close $handle
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set unit [expr {0.01 * $numerator / $denominator}]
    }
    set ports [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set ports $name [list $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]]
    }
    foreach name $names {
        if {![dict exists $ports $name]} {
            fail $command -path "has no port $name"
        }
    }
    set boxes [lmap {- x1 y1 x2 y2} [regexp -all -inline -line {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text] {
        lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}
    }]
    dict set ports bbox [union_boxes $boxes]
    return $ports
}

# GEOMETRY
proc sustim::shift_box {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc sustim::union_boxes {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach box [lrange $boxes 1 end] {
        lassign $box left bottom right top
        set x1 [expr {min($x1, $left)}]
        set y1 [expr {min($y1, $bottom)}]
        set x2 [expr {max($x2, $right)}]
        set y2 [expr {max($y2, $top)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# The shortest distance between two boxes, 0 where they touch or overlap.
proc sustim::box_distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# One schematic device as a switch array, PMOS with the gate pin below.
# W is the width of all fingers together, and is divided as a real number
# because a line may give it as a whole number (W=3 fingers=2).
#
# A gate strap shorter than a gate column and a drain column need (one
# gate shorter than 0.33 um) runs on to the left in metal1, so the gate
# column lands beside the drain bus rather than under it.
proc sustim::device_array {device x y} {
    variable slot
    set fingers 1
    set current 0.2
    dict with device {}
    set gatepin [expr {$polarity eq "p" ? "bottom" : "top"}]
    set shape [switch_array -type $type -w [expr {double($w) / $fingers}] -l $l -fingers $fingers -m $m \
        -x $x -y $y -gatepin $gatepin -current $current]

    # gate strap extension
    lassign [dict get $shape gate] gx1 gy1 gx2 gy2
    lassign [dict get $shape drain] - - rx2
    set left [snap [expr {min($gx1, $rx2 - $slot - 0.34)}]]
    if {$gx1 - $left > 0.001} {
        paint_box metal1 [list $left $gy1 $gx1 $gy2]
        dict set shape gate [list $left $gy1 $gx2 $gy2]
        foreach key {bbox core} {
            dict set shape $key [lreplace [dict get $shape $key] 0 0 [expr {min([lindex [dict get $shape $key] 0], $left)}]]
        }
    }
    return $shape
}

# Devices are drawn once at the origin in a scratch cell to learn their
# shapes, and the cell being drawn is loaded again.
proc sustim::measure_devices {devices} {
    set current [cellname list self]
    new_cell sustim_scratch
    set shapes [dict create]
    dict for {name device} $devices {
        dict set shapes $name [device_array $device 0 0]
    }
    load $current
    cellname delete sustim_scratch
    return $shapes
}

# WIRES
proc sustim::via_at {from to x y {width 0.32} {height 0.32}} {
    set box [list [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]]
    via_stack -from $from -to $to -box [lmap value $box {snap $value}]
}

# A bare via2 on the crossing of a column and a track, which give its
# metal2 and metal3 enclosures.
proc sustim::via2_at {x y} {
    paint_box via2 [list [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}

proc sustim::vertical {layer x y1 y2 {width 0.3}} {
    paint_box $layer [list [expr {$x - $width / 2}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2)}]]
}

proc sustim::horizontal {layer y x1 x2 {width 0.34}} {
    paint_box $layer [list [expr {min($x1, $x2)}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2}]]
}

# A ring side reaches a rail on a metal2 strap over its whole length.
proc sustim::ring_drop {side rail} {
    lassign $side x1 y1 x2 y2
    lassign $rail - ry1 - ry2
    set width [expr {min($x2 - $x1, 4.0)}]
    set middle [expr {($x1 + $x2) / 2}]
    set box [list [expr {$middle - $width / 2}] $y1 [expr {$middle + $width / 2}] $y2]
    via_stack -from metal1 -to metal2 -box [lmap value $box {snap $value}]
    paint_box metal2 [list [lindex $box 0] [expr {min($y1, $ry1)}] [lindex $box 2] [expr {max($y2, $ry2)}]]
}

# PLACEMENT
# Devices of one voltage go in two rows, PMOS above the channel with their
# gates facing down and NMOS below with gates facing up. Every pin drops to
# the channel on its own metal2 column, so no two columns share an x. Each
# row is packed on its own, in the schematic's order: a device takes the
# leftmost place past its row's end where its gate, drain and source riser
# find free columns, so the rows overlap in x and the short devices of one
# row fill in under the long gates of the other.

# The lowest x from low up to high that lies a slot or more from every
# taken column, or {} if there is none. taken is sorted.
proc sustim::free_column {taken low high} {
    variable slot
    set x $low
    foreach column $taken {
        if {$column <= $x - $slot + 0.0001} {
            continue
        }
        if {$column >= $x + $slot - 0.0001} {
            break
        }
        set x [snap [expr {$column + $slot}]]
    }
    return [expr {$x <= $high + 0.0001 ? $x : {}}]
}

proc sustim::place_block {devices shapes names cursor rails subcircuit taken} {
    variable slot
    variable row_gap
    variable well_gap

    set step 0.05
    set ends [dict create p $cursor n $cursor]
    set bodies [dict create p {} n {}]
    set placed [dict create]
    set risers [dict create]
    set pins {}
    foreach name $names {
        set device [dict get $devices $name]
        set shape [dict get $shapes $name]
        set row [dict get $device polarity]
        lassign [dict get $shape bbox] bx1 by1 bx2 by2

        # a new body starts a ring of its own, a well's space further on
        set body [dict get $device body]
        if {[dict get $bodies $row] ni [list {} $body]} {
            dict set ends $row [expr {[dict get $ends $row] - $row_gap + $well_gap}]
        }
        dict set bodies $row $body
        lassign [dict get $shape gate] gx1 - gx2
        lassign [dict get $shape drain] rx1 - rx2
        set riser_needed [expr {[dict get $device source] ni $rails}]

        # leftmost origin past the row's end with free columns
        set base [snap [expr {[dict get $ends $row] - $bx1}]]
        set found 0
        for {set attempt 0} {$attempt < 20000} {incr attempt} {
            set x [snap [expr {$base + $attempt * $step}]]
            set gate_x [free_column $taken [expr {$x + $gx1 + 0.17}] [expr {$x + $gx2 - 0.17}]]
            if {$gate_x eq {}} {
                continue
            }
            set own [lsort -real [concat $taken $gate_x]]
            set drain_x [free_column $own [expr {max($x + $rx1 + 0.17, $gate_x + $slot)}] [expr {$x + $rx2 - 0.17}]]
            if {$drain_x eq {}} {
                continue
            }
            set right [expr {$x + $bx2}]
            if {$riser_needed} {
                set own [lsort -real [concat $own $drain_x]]
                set riser [free_column $own [snap [expr {max($right + 0.45, $drain_x + $slot)}]] [expr {$right + 0.45 + $slot}]]
                if {$riser eq {}} {
                    continue
                }
            }
            set found 1
            break
        }
        if {!$found} {
            error "$subcircuit: $name finds no free columns for its gate and drain"
        }

        set columns {}
        lappend columns [list [dict get $device gate] gate $gate_x $row $name]
        lappend columns [list [dict get $device drain] drain $drain_x $row $name]
        if {$riser_needed} {
            lappend columns [list [dict get $device source] source $riser $row $name]
            set right [expr {$riser + 0.3}]
            dict set risers $name $right
        }
        foreach column $columns {
            lappend taken [lindex $column 2]
        }
        set taken [lsort -real $taken]
        lappend pins {*}$columns
        dict set ends $row [expr {$right + $row_gap}]
        dict set placed $name $x
    }
    set end [expr {max([dict get $ends p], [dict get $ends n], [lindex $taken end] + $slot)}]
    return [list $placed $pins $end $risers $taken]
}

# TRACKS
# Left-edge assignment of each net's span to the lowest free track.
proc sustim::assign_tracks {spans} {
    variable slot
    set order [lsort -real -index 1 $spans]
    set tracks {}
    set assigned [dict create]
    foreach span $order {
        lassign $span net left right
        set index 0
        foreach end $tracks {
            if {$end + $slot <= $left} {
                break
            }
            incr index
        }
        if {$index == [llength $tracks]} {
            lappend tracks $right
        } else {
            lset tracks $index $right
        }
        dict set assigned $net $index
    }
    return [list $assigned [llength $tracks]]
}

proc sustim::device_rows_defaults {} {
    return {schematic {} subcircuit {} rails {} skip {} exits {} reach 0 currents {}}
}

proc sustim::device_rows_check {parameters} {
    set command device_rows
    required $command $parameters {schematic subcircuit rails}
    dict with parameters {}
    set devices [orient_devices [read_devices $schematic $subcircuit] $rails]
    foreach name $skip {
        if {![dict exists $devices $name]} {
            fail $command -skip "names $name, which is not in $subcircuit"
        }
        dict unset devices $name
    }
    if {[catch {dict size $exits}]} {
        fail $command -exits "must be a list of net and side pairs, got \"$exits\""
    }
    dict for {net side} $exits {
        choice $command -exits $side {left right}
    }
    number $command -reach $reach
    dict for {name current} $currents {
        if {![dict exists $devices $name]} {
            fail $command -currents "names $name, which is not in the rows of $subcircuit"
        }
        dict set devices $name current [number $command -currents $current]
    }
    dict for {name device} $devices {
        dict with device {}
        if {$source in $rails && $source ne $body} {
            fail $command -schematic "has $name with its source on $source and its body on $body,\
                but a rail source is strapped to the ring, which carries the body"
        }
    }
    return [dict create devices $devices subcircuit $subcircuit rails $rails \
        exits $exits reach $reach]
}

# ROWS
# Draws the rows of each voltage from x = 0, their rings, the metal2
# columns and the metal3 tracks of the channel at y = 0 upwards. Right
# exits run on to -reach um past the last block.
proc sustim::device_rows_draw {parameters} {
    variable track
    variable block_gap
    variable exit_left
    dict with parameters {}

    set shapes [measure_devices $devices]

    # BLOCKS
    set cursor 0.0
    set taken {}
    set xs [dict create]
    set risers [dict create]
    set pins {}
    set blocks {}
    foreach voltage {lv hv} {
        set names {}
        dict for {name device} $devices {
            if {[dict get $device voltage] eq $voltage} {
                lappend names $name
            }
        }
        if {![llength $names]} {
            continue
        }
        set start $cursor
        lassign [place_block $devices $shapes $names $cursor $rails $subcircuit $taken] placed columns cursor edges taken
        set xs [dict merge $xs $placed]
        set risers [dict merge $risers $edges]
        lappend pins {*}$columns
        lappend blocks $voltage $names $start $cursor
        set cursor [expr {$cursor + $block_gap}]
    }
    set logic_right [expr {$cursor - $block_gap}]

    # SPANS
    set nets [dict create]
    foreach pin $pins {
        dict lappend nets [lindex $pin 0] [lindex $pin 2]
    }
    dict for {net side} $exits {
        if {![dict exists $nets $net]} {
            error "$subcircuit: exit $net reaches no pin"
        }
    }
    set spans {}
    dict for {net columns} $nets {
        set left [tcl::mathfunc::min {*}$columns]
        set right [tcl::mathfunc::max {*}$columns]
        if {[dict exists $exits $net]} {
            if {[dict get $exits $net] eq "left"} {
                set left $exit_left
            } else {
                set right [expr {$logic_right + $reach}]
            }
        } elseif {[llength $columns] < 2} {
            error "$subcircuit: net $net reaches the channel at one pin only"
        }
        lappend spans [list $net $left $right]
    }
    lassign [assign_tracks $spans] track_of count
    puts "$subcircuit: [llength $pins] columns, $count tracks"

    # ROWS AND RINGS
    # Rows hang off the channel edges; the channel height follows the tracks.
    # Each body of a row has its own ring. The body of the most devices
    # gives the ring its plain name (hvp), and any other is named after its
    # body (hvp_VDDL).
    set channel_low 0.0
    set channel_high [expr {$channel_low + 0.6 + $count * $track}]
    set rings [dict create]
    set ring_of [dict create]
    foreach {voltage names start end} $blocks {
        foreach polarity {n p} {
            set groups [dict create]
            foreach name $names {
                set device [dict get $devices $name]
                if {[dict get $device polarity] ne $polarity} {
                    continue
                }
                lassign [dict get $shapes $name bbox] - by1 - by2
                if {$polarity eq "n"} {
                    set y [expr {$channel_low - 1.8 - $by2}]
                } else {
                    set y [expr {$channel_high + 1.8 - $by1}]
                }
                dict set devices $name y $y

                # a source riser lies inside the ring too
                set box [shift_box [dict get $shapes $name bbox] [dict get $xs $name] $y]
                if {[dict exists $risers $name]} {
                    lset box 2 [expr {max([lindex $box 2], [dict get $risers $name])}]
                }
                dict lappend groups [dict get $device body] $name $box
            }
            if {![dict size $groups]} {
                continue
            }
            set main [lindex [lsort -stride 2 -index 1 -command {apply {{a b} {
                expr {[llength $b] - [llength $a]}
            }}} $groups] 0]
            set type [expr {$polarity eq "n" ? "p" : "n"}]
            set extents {}
            dict for {body members} $groups {
                set key [expr {$body eq $main ? "$voltage$polarity" : "$voltage${polarity}_$body"}]
                set box [union_boxes [dict values $members]]
                foreach extent $extents {
                    lassign $extent other low high
                    if {[lindex $box 0] < $high && [lindex $box 2] > $low} {
                        error "$subcircuit: the devices on $body lie among those of $other in one row"
                    }
                }
                lappend extents [list $key [lindex $box 0] [lindex $box 2]]
                dict set rings $key [guard_ring -type $type -voltage $voltage -box $box]
                foreach name [dict keys $members] {
                    dict set ring_of $name $key
                }
            }
        }
    }

    # DEVICES
    set placed [dict create]
    dict for {name x} $xs {
        set device [dict get $devices $name]
        dict set placed $name [device_array $device $x [dict get $device y]]
    }

    # RAIL STRAPS
    # Each rail source is strapped on metal1 straight to its ring.
    foreach name [dict keys $placed] {
        set device [dict get $devices $name]
        if {[dict get $device source] ni $rails} {
            continue
        }
        set ring [dict get $rings [dict get $ring_of $name]]
        lassign [dict get $placed $name source] sx1 sy1 sx2 sy2
        lassign [dict get $ring inner] ix1 iy1 ix2 iy2
        if {[dict get $device polarity] eq "p"} {
            paint_box metal1 [list $sx1 $sy1 $sx2 [expr {$iy2 + 0.2}]]
        } else {
            paint_box metal1 [list $sx1 [expr {$iy1 - 0.2}] $sx2 $sy2]
        }
    }

    # COLUMNS
    set track_y [dict create]
    dict for {net index} $track_of {
        dict set track_y $net [expr {$channel_low + 0.65 + $index * $track}]
    }
    foreach pin $pins {
        lassign $pin net kind x row name
        set shape [dict get $placed $name]
        set y [dict get $track_y $net]
        switch $kind {
            gate {
                lassign [dict get $shape gate] - gy1 - gy2
                set start [expr {($gy1 + $gy2) / 2}]
                via_at metal1 metal2 $x $start 0.32 [expr {$gy2 - $gy1}]
            }
            drain {
                lassign [dict get $shape drain] - ry1 - ry2
                set start [expr {$row eq "p" ? $ry1 + 0.1 : $ry2 - 0.1}]
            }
            source {
                lassign [dict get $shape source] sx1 sy1 sx2 sy2
                paint_box metal1 [list $sx2 $sy1 [expr {$x + 0.16}] $sy2]
                set start [expr {($sy1 + $sy2) / 2}]
                via_at metal1 metal2 $x $start 0.32 [expr {min(0.5, $sy2 - $sy1)}]
            }
        }
        vertical metal2 $x $start [expr {$y + ($y > $start ? 0.2 : -0.2)}]
        via2_at $x $y
    }

    # TRACKS
    foreach span $spans {
        lassign $span net left right
        horizontal metal3 [dict get $track_y $net] [expr {$left - 0.17}] [expr {$right + 0.17}]
    }

    return [dict create rings $rings tracks $track_y placed $placed devices $devices \
        right $logic_right channel [list $channel_low $channel_high]]
}

proc sustim::device_rows {args} {
    set parameters [options device_rows [device_rows_defaults] $args]
    return [device_rows_draw [device_rows_check $parameters]]
}
