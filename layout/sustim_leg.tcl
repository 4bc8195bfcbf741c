lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval leg {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable schematic [file join $root cells sustim_leg.spice]

    variable rails {VDDH VDDL VSS}
    variable slot 0.7            ;# pitch of vertical metal2 wires
    variable track 0.7           ;# pitch of metal3 tracks in the channel
    variable gap 0.9             ;# between neighbours in a row
    variable separation 20.0     ;# logic to bridge switches (design review R4)
    variable switch_current 8.0  ;# average per switch, mA
    variable rail_current 15.0   ;# VDDH, VSS and E at duty 0.8 (review case S4)
    variable collector 2.0       ;# mA injected, and um of collector ring and strap (review T2)
    variable models {
        sky130_fd_pr__pfet_01v8 {pfet_01v8 lv p}
        sky130_fd_pr__nfet_01v8 {nfet_01v8 lv n}
        sky130_fd_pr__pfet_g5v0d10v5 {pfet_g5v0d10v5 hv p}
        sky130_fd_pr__nfet_g5v0d10v5 {nfet_g5v0d10v5 hv n}
    }
}

# SCHEMATIC
proc leg::read_devices {path} {
    variable models
    set handle [open $path]
    set text [string map [list "\n+" " "] [read $handle]]
    close $handle

    set devices [dict create]
    set inside 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string trim $line]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "sustim_leg"} {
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
            error "sustim_leg: $name uses $model, which the layout does not draw"
        }
        lassign [dict get $models $model] type voltage polarity
        set device [dict create type $type voltage $voltage polarity $polarity \
            drain $drain gate $gate source $source body $body m 1]
        foreach word [lrange $words 6 end] {
            if {![regexp {^(\w+)=([0-9.eE+-]+)$} $word -> key value]} {
                error "sustim_leg: $name has a parameter \"$word\" that is not key=number"
            }
            dict set device [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "sustim_leg: $name has no [string toupper $key]"
            }
        }
        dict set devices $name $device
    }
    if {![dict size $devices]} {
        error "sustim_leg: no devices found in $path"
    }
    return $devices
}

# A source on a rail is strapped to its ring, so put the rail on the source side.
proc leg::orient {devices} {
    variable rails
    dict for {name device} $devices {
        dict with device {}
        if {$drain in $rails && $source ni $rails} {
            dict set devices $name drain $source
            dict set devices $name source $drain
        }
    }
    return $devices
}

# GEOMETRY
proc leg::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc leg::union {boxes} {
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

proc leg::array {device x y gatepin} {
    set fingers 1
    dict with device {}
    return [sustim::switch_array -type $type -w [expr {$w / $fingers}] -l $l -fingers $fingers -m $m \
        -x $x -y $y -gatepin $gatepin -current [expr {[dict exists $device current] ? $current : 0.2}]]
}

# Devices are drawn once at the origin in a scratch cell to learn their shapes.
proc leg::measure {devices} {
    sustim::new_cell sustim_scratch
    set shapes [dict create]
    dict for {name device} $devices {
        set gatepin [expr {[dict get $device polarity] eq "p" ? "bottom" : "top"}]
        dict set shapes $name [array $device 0 0 $gatepin]
    }
    return $shapes
}

# WIRES
proc leg::via {from to x y {width 0.32} {height 0.32}} {
    set box [list [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]]
    sustim::via_stack -from $from -to $to -box [lmap value $box {sustim::snap $value}]
}

# A bare via2 on the crossing of a column and a track, which give its
# metal2 and metal3 enclosures.
proc leg::via2_at {x y} {
    sustim::paint_box via2 [list [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]]
}

proc leg::vertical {layer x y1 y2 {width 0.3}} {
    sustim::paint_box $layer [list [expr {$x - $width / 2}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2}] [expr {max($y1, $y2)}]]
}

proc leg::horizontal {layer y x1 x2 {width 0.34}} {
    sustim::paint_box $layer [list [expr {min($x1, $x2)}] [expr {$y - $width / 2}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2}]]
}

# LOGIC PLACEMENT
# Devices of one voltage go in two rows, PMOS above the channel with their
# gates facing down and NMOS below with gates facing up. Every pin drops to
# the channel on its own metal2 column, so no two columns share an x.
proc leg::place_block {devices shapes names cursor} {
    variable rails
    variable slot
    variable gap

    set ends [dict create p $cursor n $cursor]
    set placed [dict create]
    set pins {}
    foreach name $names {
        set device [dict get $devices $name]
        set shape [dict get $shapes $name]
        set row [dict get $device polarity]
        lassign [dict get $shape bbox] bx1 by1 bx2 by2
        lassign [dict get $shape gate] gx1 - gx2
        lassign [dict get $shape drain] rx1 - rx2

        # leftmost origin that clears the row and the last column
        set x [expr {[dict get $ends $row] - $bx1}]
        set gate_low [expr {$gx1 + 0.17}]
        set drain_low [expr {$rx1 + 0.17}]
        set need [expr {$cursor - min($gate_low, $drain_low)}]
        set x [expr {max($x, $need)}]

        set columns {}
        set gate_x [expr {max($x + $gate_low, $cursor)}]
        set drain_x [expr {max($x + $drain_low, $gate_x + $slot)}]
        if {$drain_x > $x + $rx2 - 0.17} {
            error "sustim_leg: $name is too narrow for its gate and drain columns"
        }
        lappend columns [list [dict get $device gate] gate $gate_x $row $name]
        lappend columns [list [dict get $device drain] drain $drain_x $row $name]
        set right [expr {$x + $bx2}]
        if {[dict get $device source] ni $rails} {
            set riser [expr {max($right + 0.45, $drain_x + $slot)}]
            lappend columns [list [dict get $device source] source $riser $row $name]
            set right [expr {$riser + 0.3}]
        }
        lappend pins {*}$columns
        set cursor [expr {[lindex $columns end 2] + $slot}]
        dict set ends $row [expr {$right + $gap}]
        dict set placed $name $x
    }
    return [list $placed $pins [expr {max([dict get $ends p], [dict get $ends n], $cursor)}]]
}

# TRACKS
# Left-edge assignment of each net's span to the lowest free track.
proc leg::assign_tracks {spans} {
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

# BRIDGE SWITCH
# The gate strap runs on past the device so that its via lands outside the
# drain bus. Two rings follow: own-type tap ring, then the opposite-type
# collector ring at the other rail (design review R4).
proc leg::switch_stack {device x y gatepin} {
    variable collector
    set shape [array $device $x $y $gatepin]
    lassign [dict get $shape gate] gx1 gy1 gx2 gy2
    set extension [list [expr {$gx1 - 2.6}] $gy1 $gx1 $gy2]
    sustim::paint_box metal1 $extension
    set inside [union [list [dict get $shape core] $extension]]
    if {[dict get $device polarity] eq "p"} {
        set inner [sustim::guard_ring -type n -voltage hv -well fill -box $inside]
        set outer [sustim::guard_ring -type p -voltage hv -width $collector -box [dict get $inner bbox]]
    } else {
        set inner [sustim::guard_ring -type p -voltage hv -box $inside]
        set outer [sustim::guard_ring -type n -voltage hv -well ring -width $collector -box [dict get $inner bbox]]
    }
    dict set shape extension $extension
    dict set shape inner $inner
    dict set shape outer $outer
    return $shape
}

# LEG
proc leg::draw {} {
    variable schematic
    variable rails
    variable track
    variable separation
    variable switch_current
    variable rail_current
    variable collector

    set devices [orient [read_devices $schematic]]
    set switches [dict create]
    foreach name [dict keys $devices] {
        set device [dict get $devices $name]
        if {[dict get $device drain] eq "E"} {
            dict set devices $name current $switch_current
            dict set switches [dict get $device polarity] $name
        }
    }
    if {[dict size $switches] != 2} {
        error "sustim_leg: expected one PMOS and one NMOS switch on E, found [dict values $switches]"
    }
    set shapes [measure $devices]
    dict for {polarity name} $switches {
        set gatepin [expr {$polarity eq "p" ? "bottom" : "top"}]
        dict set shapes $name [switch_stack [dict get $devices $name] 0 0 $gatepin]
    }
    sustim::new_cell sustim_leg
    cellname delete sustim_scratch

    # BLOCKS
    set cursor 0.0
    set xs [dict create]
    set pins {}
    set blocks {}
    foreach voltage {lv hv} {
        set names {}
        dict for {name device} $devices {
            if {[dict get $device voltage] eq $voltage && $name ni [dict values $switches]} {
                lappend names $name
            }
        }
        set start $cursor
        lassign [place_block $devices $shapes $names $cursor] placed columns cursor
        set xs [dict merge $xs $placed]
        lappend pins {*}$columns
        lappend blocks $voltage $names $start $cursor
        set cursor [expr {$cursor + 4.0}]
    }
    set logic_right [expr {$cursor - 4.0}]
    set switch_x [expr {$logic_right + $separation}]

    # EXITS
    set exits [dict create EN left POL left]
    dict for {polarity name} $switches {
        dict set exits [dict get $devices $name gate] right
    }

    # SPANS
    set nets [dict create]
    foreach pin $pins {
        dict lappend nets [lindex $pin 0] [lindex $pin 2]
    }
    set spans {}
    dict for {net columns} $nets {
        set left [tcl::mathfunc::min {*}$columns]
        set right [tcl::mathfunc::max {*}$columns]
        if {[dict exists $exits $net]} {
            if {[dict get $exits $net] eq "left"} {
                set left -2.0
            } else {
                set right [expr {$switch_x + 1.6}]
            }
        } elseif {[llength $columns] < 2} {
            error "sustim_leg: net $net reaches the channel at one pin only"
        }
        lappend spans [list $net $left $right]
    }
    lassign [assign_tracks $spans] track_of count
    puts "sustim_leg: [llength $pins] columns, $count tracks"

    # ROWS AND RINGS
    # Rows hang off the channel edges; the channel height follows the tracks.
    set channel_low 0.0
    set channel_high [expr {$channel_low + 0.6 + $count * $track}]
    set rings [dict create]
    foreach {voltage names start end} $blocks {
        foreach polarity {n p} {
            set boxes {}
            foreach name $names {
                set device [dict get $devices $name]
                if {[dict get $device polarity] ne $polarity} {
                    continue
                }
                lassign [dict get $shapes $name diff] - dy1 - dy2
                lassign [dict get $shapes $name bbox] - by1 - by2
                if {$polarity eq "n"} {
                    set y [expr {$channel_low - 1.8 - $by2}]
                } else {
                    set y [expr {$channel_high + 1.8 - $by1}]
                }
                dict set devices $name y $y
                lappend boxes [shift [dict get $shapes $name bbox] [dict get $xs $name] $y]
            }
            if {![llength $boxes]} {
                continue
            }
            set type [expr {$polarity eq "n" ? "p" : "n"}]
            set ring [sustim::guard_ring -type $type -voltage $voltage -box [union $boxes]]
            dict set rings $voltage$polarity $ring
        }
    }

    # DEVICES
    dict for {name x} $xs {
        set device [dict get $devices $name]
        set gatepin [expr {[dict get $device polarity] eq "p" ? "bottom" : "top"}]
        dict set placed $name [array $device $x [dict get $device y] $gatepin]
    }

    # RAIL STRAPS
    # Each rail source is strapped on metal1 straight to its ring.
    foreach name [dict keys $placed] {
        set device [dict get $devices $name]
        if {[dict get $device source] ni $rails} {
            continue
        }
        set ring [dict get $rings [dict get $device voltage][dict get $device polarity]]
        lassign [dict get $placed $name source] sx1 sy1 sx2 sy2
        lassign [dict get $ring inner] ix1 iy1 ix2 iy2
        if {[dict get $device polarity] eq "p"} {
            sustim::paint_box metal1 [list $sx1 $sy1 $sx2 [expr {$iy2 + 0.2}]]
        } else {
            sustim::paint_box metal1 [list $sx1 [expr {$iy1 - 0.2}] $sx2 $sy2]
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
                via metal1 metal2 $x $start 0.32 [expr {$gy2 - $gy1}]
            }
            drain {
                lassign [dict get $shape drain] - ry1 - ry2
                set start [expr {$row eq "p" ? $ry1 + 0.1 : $ry2 - 0.1}]
            }
            source {
                lassign [dict get $shape source] sx1 sy1 sx2 sy2
                sustim::paint_box metal1 [list $sx2 $sy1 [expr {$x + 0.16}] $sy2]
                set start [expr {($sy1 + $sy2) / 2}]
                via metal1 metal2 $x $start 0.32 [expr {min(0.5, $sy2 - $sy1)}]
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

    # SWITCHES
    set stacks [dict create]
    dict for {polarity name} $switches {
        set shape [dict get $shapes $name]
        lassign [dict get $shape extension] ex1
        lassign [dict get $shape outer bbox] - oy1 - oy2
        set x [expr {$switch_x + 0.2 - $ex1}]
        if {$polarity eq "p"} {
            set y [expr {$channel_high + 0.4 - $oy1}]
        } else {
            set y [expr {$channel_low - 0.4 - $oy2}]
        }
        set stack [switch_stack [dict get $devices $name] $x $y [expr {$polarity eq "p" ? "bottom" : "top"}]]
        dict set stacks $polarity $stack

        # gate column
        set net [dict get $devices $name gate]
        lassign [dict get $stack extension] ex1 ey1 ex2 ey2
        # the two gate columns must not share an x, whatever the track order
        set column [expr {$ex1 + ($polarity eq "p" ? 0.3 : 1.2)}]
        via metal1 metal2 $column [expr {($ey1 + $ey2) / 2}] 0.32 [expr {$ey2 - $ey1}]
        set ty [dict get $track_y $net]
        vertical metal2 $column [expr {($ey1 + $ey2) / 2}] [expr {$ty + ($ty > $ey1 ? 0.2 : -0.2)}]
        via2_at $column $ty
    }

    # ELECTRODE
    lassign [dict get $stacks p drain] px1 py1 px2 py2
    lassign [dict get $stacks n drain] nx1 ny1 nx2 ny2
    set ex1 [expr {max($px1, $nx1)}]
    set ex2 [expr {min($px2, $nx2)}]
    if {($ex2 - $ex1) * 2 < $rail_current} {
        error "sustim_leg: the electrode strap is [expr {$ex2 - $ex1}] um wide on metal2 and metal3, too narrow for $rail_current mA"
    }
    sustim::paint_box metal2 [list $ex1 $ny1 $ex2 $py2]
    sustim::paint_box metal3 [list $ex1 $ny1 $ex2 $py2]
    sustim::via_stack -from metal2 -to metal3 -box [list $ex1 $py1 $ex2 $py2]
    sustim::via_stack -from metal2 -to metal3 -box [list $ex1 $ny1 $ex2 $ny2]
    set electrode [list $ex1 [expr {$ny2 + 0.5}] $ex2 [expr {$py1 - 0.5}]]

    # RAILS
    # A switch's metal2 source bus runs out over its rings, so the rails
    # clear the whole stack.
    foreach polarity {p n} {
        if {[dict get $stacks $polarity source_layer] ne "metal2"} {
            error "sustim_leg: the $polarity switch source bus is not on metal2"
        }
        set stack [dict get $stacks $polarity]
        dict set stacks $polarity extent [union [list [dict get $stack bbox] [dict get $stack outer bbox]]]
    }
    set top [expr {max([lindex [dict get $stacks p extent] 3], [lindex [dict get $rings hvp bbox] 3], [lindex [dict get $rings lvp bbox] 3]) + 1.0}]
    set bottom [expr {min([lindex [dict get $stacks n extent] 1], [lindex [dict get $rings hvn bbox] 1], [lindex [dict get $rings lvn bbox] 1]) - 1.0}]
    set right [expr {[lindex [dict get $stacks p outer bbox] 2] + 1.5}]
    set left_hv [lindex [dict get $rings hvp bbox] 0]
    set lvp [dict get $rings lvp bbox]
    set vddh [list $left_hv $top $right [expr {$top + 1.2}]]
    set vddl [list [lindex $lvp 0] $top [lindex $lvp 2] [expr {$top + 1.2}]]
    set vss [list [lindex [dict get $rings lvn bbox] 0] [expr {$bottom - 1.2}] $right $bottom]
    foreach box [list $vddh $vddl $vss] {
        sustim::paint_box metal2 $box
    }

    # ring taps to rails
    drop [dict get $rings hvp sides top] $vddh
    drop [dict get $rings lvp sides top] $vddl
    drop [dict get $rings hvn sides bottom] $vss
    drop [dict get $rings lvn sides bottom] $vss
    drop [dict get $stacks p inner sides top] $vddh
    drop [dict get $stacks n inner sides bottom] $vss

    # switch sources to rails, on metal2 and metal3 for the rail current
    # The metal3 stops 0.5 um short of the drain bus, since the electrode
    # strap above that bus is metal3 too (met3.3d).
    lassign [dict get $stacks p source] sx1 sy1 sx2 sy2
    set high [list $sx1 $sy1 $sx2 [expr {$top + 1.2}]]
    set high_top [list $sx1 [expr {max($sy1, [lindex [dict get $stacks p drain] 3] + 0.5)}] $sx2 [expr {$top + 1.2}]]
    lassign [dict get $stacks n source] sx1 sy1 sx2 sy2
    set low [list $sx1 [expr {$bottom - 1.2}] $sx2 $sy2]
    set low_top [list $sx1 [expr {$bottom - 1.2}] $sx2 [expr {min($sy2, [lindex [dict get $stacks n drain] 1] - 0.5)}]]
    foreach strip [list $high $low] upper [list $high_top $low_top] {
        if {([lindex $strip 2] - [lindex $strip 0]) * 2 < $rail_current} {
            error "sustim_leg: the supply strip is too narrow for $rail_current mA"
        }
        sustim::paint_box metal2 $strip
        sustim::via_stack -from metal2 -to metal3 -box [lmap value $upper {sustim::snap $value}] -current $rail_current
    }

    # collector rings, on metal2 columns outside the stacks
    lassign [dict get $stacks p outer sides left] cx1 cy1 cx2 cy2
    set column [expr {($cx1 + $cx2) / 2}]
    set tap [list $cx1 [expr {$cy2 - $collector}] $cx2 $cy2]
    sustim::via_stack -from metal1 -to metal2 -box [lmap value $tap {sustim::snap $value}] -current $collector
    vertical metal2 $column $bottom $cy2 $collector
    lassign [dict get $stacks n outer sides right] cx1 cy1 cx2 cy2
    set column [expr {($cx1 + $cx2) / 2}]
    set tap [list $cx1 $cy1 $cx2 [expr {$cy1 + $collector}]]
    sustim::via_stack -from metal1 -to metal2 -box [lmap value $tap {sustim::snap $value}] -current $collector
    vertical metal2 $column $cy1 $top $collector

    # LABELS
    set ports {EN POL E VDDH VDDL VSS}
    foreach net {EN POL} {
        set y [dict get $track_y $net]
        sustim::label -layer metal3 -name $net -port [expr {[lsearch $ports $net] + 1}] \
            -box [lmap value [list -2.17 [expr {$y - 0.17}] -1.5 [expr {$y + 0.17}]] {sustim::snap $value}]
    }
    sustim::label -layer metal3 -name E -port 3 -box [lmap value $electrode {sustim::snap $value}]
    sustim::label -layer metal3 -name VDDH -port 4 -box [lmap value $high_top {sustim::snap $value}]
    sustim::label -layer metal2 -name VDDL -port 5 -box [lmap value $vddl {sustim::snap $value}]
    sustim::label -layer metal3 -name VSS -port 6 -box [lmap value $low_top {sustim::snap $value}]
}

# A ring side reaches a rail on a metal2 strap over its whole length.
proc leg::drop {side rail} {
    lassign $side x1 y1 x2 y2
    lassign $rail - ry1 - ry2
    set width [expr {min($x2 - $x1, 4.0)}]
    set middle [expr {($x1 + $x2) / 2}]
    set box [list [expr {$middle - $width / 2}] $y1 [expr {$middle + $width / 2}] $y2]
    sustim::via_stack -from metal1 -to metal2 -box [lmap value $box {sustim::snap $value}]
    sustim::paint_box metal2 [list [lindex $box 0] [expr {min($y1, $ry1)}] [lindex $box 2] [expr {max($y2, $ry2)}]]
}

# BUILD
sustim::write_cell sustim_leg leg::draw ../gds/sustim_leg.gds
