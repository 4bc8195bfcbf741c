set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set work [file join $root build tests guard_ring]
lappend auto_path [file join $root lib]
package require sustim
source [file join $root tests lib helpers.tcl]

namespace eval cases {
    variable names {
        nmos_ring nmos_ring_gap pitch_2000 pitch_2005 corner_2000 corner_2005 no_contacts
        switch_alone switch_collector switch_collector_2005
        width_20000 width_20010 pmos_in_p_ring nmos_in_n_ring nmos_in_nwell
        pmos_ring pmos_switch_alone pmos_switch_collector ring_only
    }
}

proc cases::paint {layer box} {
    sustim::paint_box $layer $box
}

# HAND-DRAWN RINGS
# A tap ring 0.5 um wide around the hole x1 y1 x2 y2, with no contacts.
proc cases::bare_ring {type x1 y1 x2 y2} {
    set tap [expr {$type eq "p" ? "mvpsubdiff" : "mvnsubdiff"}]
    set sides [list \
        [list [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] $y1] \
        [list [expr {$x1 - 0.5}] $y2 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]] \
        [list [expr {$x1 - 0.5}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + 0.5}] $y2]]
    foreach side $sides {
        paint $tap $side
        if {$type eq "n"} {
            paint nwell [sustim::box_um [sustim::grow [lmap value $side {sustim::nm $value}] 330]]
        }
    }
}

# A bare ring around a hole that holds at least BOX, grown to whole
# pitches. Cuts sit on the ring's middle line, one in every corner and
# then every PITCH along each side, so neighbours are exactly PITCH apart
# along the inner edge, corners and wrap-around included. Given MOVED,
# the lower left corner cut is left out and the next one along the bottom
# moves right by MOVED, which puts the widest gap across the corner where
# the ring's inner outline starts.
proc cases::pitch_ring {type box pitch {moved ""}} {
    set cut [expr {$type eq "p" ? "mvpsubdiffcont" : "mvnsubdiffcont"}]
    lassign $box bx1 by1 bx2 by2
    set across [expr {int(ceil(($bx2 - $bx1) / $pitch))}]
    set up [expr {int(ceil(($by2 - $by1) / $pitch))}]
    set x1 [sustim::snap [expr {($bx1 + $bx2 - $across * $pitch) / 2}]]
    set y1 [sustim::snap [expr {($by1 + $by2 - $up * $pitch) / 2}]]
    set x2 [sustim::snap [expr {$x1 + $across * $pitch}]]
    set y2 [sustim::snap [expr {$y1 + $up * $pitch}]]
    bare_ring $type $x1 $y1 $x2 $y2

    set centres {}
    for {set index 0} {$index < $across} {incr index} {
        set x [expr {$x1 + $index * $pitch}]
        if {$moved ne "" && $index == 1} {
            set x [expr {$x + $moved}]
        }
        lappend centres [list $x [expr {$y1 - 0.25}]] [list [expr {$x2 - $index * $pitch}] [expr {$y2 + 0.25}]]
    }
    for {set index 0} {$index < $up} {incr index} {
        set y [expr {$y1 + $index * $pitch}]
        lappend centres [list [expr {$x2 + 0.25}] $y] [list [expr {$x1 - 0.25}] [expr {$y2 - $index * $pitch}]]
    }
    if {$moved ne ""} {
        set centres [lrange $centres 1 end]
    }
    foreach centre $centres {
        lassign $centre x y
        # corner cuts sit in the corner square, off both sides
        if {abs($x - $x1) < 1e-6 && $y < $y1} {set x [expr {$x - 0.25}]}
        if {abs($x - $x2) < 1e-6 && $y > $y2} {set x [expr {$x + 0.25}]}
        if {abs($y - $y1) < 1e-6 && $x > $x2} {set y [expr {$y - 0.25}]}
        if {abs($y - $y2) < 1e-6 && $x < $x1} {set y [expr {$y + 0.25}]}
        paint $cut [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
    }
}

# CASES
# Each returns the diffusion box of the transistor that it is about.
proc cases::nmos_ring {} {
    set device [array_in_ring -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    return [dict get $device diff]
}

# The cut is placed just past the inner corner, where no contact lies.
proc cases::nmos_ring_gap {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $device core]]
    lassign [dict get $ring inner] x1
    lassign [dict get $ring sides bottom] - y1 - y2
    box values [expr {$x1 + 0.01}]um ${y1}um [expr {$x1 + 0.015}]um ${y2}um
    erase mvpsubdiff
    erase mvpsubdiffcont
    return [dict get $device diff]
}

proc cases::pitch_2000 {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    pitch_ring p [sustim::box_um [sustim::grow [lmap value [dict get $device core] {sustim::nm $value}] 430]] 2.0
    return [dict get $device diff]
}

proc cases::pitch_2005 {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    pitch_ring p [sustim::box_um [sustim::grow [lmap value [dict get $device core] {sustim::nm $value}] 430]] 2.005
    return [dict get $device diff]
}

proc cases::corner_2000 {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    pitch_ring p [sustim::box_um [sustim::grow [lmap value [dict get $device core] {sustim::nm $value}] 430]] 1.0 0
    return [dict get $device diff]
}

proc cases::corner_2005 {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    pitch_ring p [sustim::box_um [sustim::grow [lmap value [dict get $device core] {sustim::nm $value}] 430]] 1.0 0.005
    return [dict get $device diff]
}

proc cases::no_contacts {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    lassign [dict get $device core] x1 y1 x2 y2
    bare_ring p [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    return [dict get $device diff]
}

proc cases::switch_alone {} {
    set device [array_in_ring -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 12 -x 0 -y 0 -current 8]
    return [dict get $device diff]
}

proc cases::switch_collector {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 12 -x 0 -y 0 -current 8]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $device core]]
    sustim::guard_ring -type n -voltage hv -well ring -box [dict get $ring bbox]
    return [dict get $device diff]
}

proc cases::switch_collector_2005 {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 12 -x 0 -y 0 -current 8]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $device core]]
    pitch_ring n [sustim::box_um [sustim::grow [lmap value [dict get $ring bbox] {sustim::nm $value}] 760]] 2.005
    return [dict get $device diff]
}

proc cases::width_20000 {} {
    set device [array_in_ring -type nfet_g5v0d10v5 -w 10 -l 0.5 -m 2 -x 0 -y 0]
    return [dict get $device diff]
}

proc cases::width_20010 {} {
    set device [array_in_ring -type nfet_g5v0d10v5 -w 10.005 -l 0.5 -m 2 -x 0 -y 0]
    return [dict get $device diff]
}

proc cases::pmos_in_p_ring {} {
    set device [sustim::switch_array -type pfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    sustim::guard_ring -type p -voltage hv -box [dict get $device core]
    return [dict get $device diff]
}

# The well stays under the ring, so the NMOS is still outside n-well.
proc cases::nmos_in_n_ring {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    sustim::guard_ring -type n -voltage hv -well ring -box [dict get $device core]
    return [dict get $device diff]
}

# The well fills the ring, so only the implant tells the NMOS apart.
proc cases::nmos_in_nwell {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    sustim::guard_ring -type n -voltage hv -well fill -box [dict get $device core]
    return [dict get $device diff]
}

proc cases::pmos_ring {} {
    set device [array_in_ring -type pfet_g5v0d10v5 -w 2 -l 0.5 -x 0 -y 0]
    return [dict get $device diff]
}

proc cases::pmos_switch_alone {} {
    set device [array_in_ring -type pfet_g5v0d10v5 -w 10 -l 0.5 -m 12 -x 0 -y 0 -current 8]
    return [dict get $device diff]
}

proc cases::pmos_switch_collector {} {
    set device [sustim::switch_array -type pfet_g5v0d10v5 -w 10 -l 0.5 -m 12 -x 0 -y 0 -current 8]
    set ring [sustim::guard_ring -type n -voltage hv -well fill -box [dict get $device core]]
    sustim::guard_ring -type p -voltage hv -box [dict get $ring bbox]
    return [dict get $device diff]
}

proc cases::ring_only {} {
    set ring [sustim::guard_ring -type p -voltage hv -box {0 0 4 4}]
    return [dict get $ring inner]
}

# BUILD
# Every case is its own cell and GDS, and boxes.txt gives the diffusion
# box of each in um.
file mkdir $work
cd $work
drc off
set boxes [open boxes.txt w]
foreach name $cases::names {
    if {[catch {
        sustim::new_cell $name
        box values 0 0 0 0
        set box [cases::$name]
        gds write $name.gds
    } message]} {
        puts stderr "guard_ring case $name: $message"
        exit 1
    }
    puts $boxes "$name $box"
}
close $boxes
quit -noprompt
