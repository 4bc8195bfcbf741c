lappend auto_path [file normalize [file join [file dirname [info script]] .. lib]]
package require sustim

namespace eval channel {
    variable gap 2.0             ;# between the two legs' rail ends
    variable bar_current 15.0    ;# VDDH and VSS bars, mA (review case S4)
}

# LEG PORTS
# Port boxes come from the leg's own .mag, in Magic's 5 nm units.
proc channel::leg_ports {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports [dict create]
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set ports $name [list $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]]
    }
    foreach name {EN POL E VDDH VDDL VSS} {
        if {![dict exists $ports $name]} {
            error "sustim_channel: the leg has no port $name"
        }
    }
    set right [tcl::mathfunc::max {*}[lmap {- x} [regexp -all -inline -line {^rect -?\d+ -?\d+ (-?\d+) -?\d+$} $text] {set x}]]
    dict set ports right [expr {$right * 0.005}]
    return $ports
}

# Leg 1 is the mirror image of leg 0 about x = mirror.
proc channel::mirror_box {box mirror} {
    lassign $box x1 y1 x2 y2
    return [list [expr {2 * $mirror - $x2}] $y1 [expr {2 * $mirror - $x1}] $y2]
}

proc channel::draw {} {
    variable gap
    variable bar_current

    set ports [leg_ports sustim_leg.mag]
    sustim::new_cell sustim_channel

    # LEGS
    set right [dict get $ports right]
    set mirror [expr {$right + $gap / 2}]
    box values 0um 0um 0um 0um
    getcell sustim_leg child 0 0 parent 0 0
    identify X0
    set origin [sustim::snap [expr {2 * $mirror}]]
    getcell sustim_leg h child 0 0 parent ${origin}um 0um
    identify X1

    # SUPPLY BARS
    # Each bar joins the two legs' supply strips over the switches.
    set bars [dict create]
    foreach name {VDDH VSS} {
        lassign [dict get $ports $name] layer box
        set other [mirror_box $box $mirror]
        lassign $box x1 y1 x2 y2
        lassign $other - - ox2
        set height [expr {max($bar_current, $y2 - $y1)}]
        if {$name eq "VDDH"} {
            set bar [list $x1 [expr {$y2 - 1.2}] $ox2 [expr {$y2 - 1.2 + $height}]]
        } else {
            set bar [list $x1 [expr {$y1 + 1.2 - $height}] $ox2 [expr {$y1 + 1.2}]]
        }
        sustim::paint_box metal3 $bar
        dict set bars $name $bar
    }

    # VDDL STRAP
    # The two VDDL rails sit at the far ends and are joined above the VDDH bar.
    lassign [dict get $ports VDDL] layer box
    set other [mirror_box $box $mirror]
    set level [expr {[lindex [dict get $bars VDDH] 3] + 1.0}]
    foreach end [list $box $other] {
        lassign $end x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        sustim::via_stack -from metal2 -to metal3 -box [lmap value $end {sustim::snap $value}]
        sustim::paint_box metal3 [list [expr {$middle - 1.0}] $y1 [expr {$middle + 1.0}] [expr {$level + 1.2}]]
    }
    set strap [list [lindex $box 0] $level [lindex $other 2] [expr {$level + 1.2}]]
    sustim::paint_box metal3 $strap
    dict set bars VDDL $strap

    # PORTS
    set index 0
    foreach {name leg port} {EN0 0 EN POL0 0 POL EN1 1 EN POL1 1 POL E0 0 E E1 1 E} {
        lassign [dict get $ports $port] layer box
        if {$leg} {
            set box [mirror_box $box $mirror]
        }
        sustim::paint_box $layer $box
        sustim::label -layer $layer -name $name -port [incr index] -box [lmap value $box {sustim::snap $value}]
    }
    foreach name {VDDH VDDL VSS} {
        set bar [dict get $bars $name]
        lassign $bar x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2}]
        set box [list [expr {$middle - 1.0}] $y1 [expr {$middle + 1.0}] $y2]
        sustim::label -layer metal3 -name $name -port [incr index] -box [lmap value $box {sustim::snap $value}]
    }
}

# BUILD
sustim::write_cell sustim_channel channel::draw ../gds/sustim_channel.gds
