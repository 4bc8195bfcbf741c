source [file join [file dirname [info script]] helpers.tcl]

proc inside {inner outer} {
    lassign $inner a b c d
    lassign $outer e f g h
    expr {$a >= $e && $b >= $f && $c <= $g && $d <= $h}
}

# SWITCH ARRAY LAYOUT
fresh_cell geometry_switch
set device [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -fingers 1 -m 6 -x 10 -y 20]
lassign [dict get $device diff] left bottom right top

test switch-keys "switch_array returns its boxes and cuts" -body {
    lsort [dict keys $device]
} -result {bbox core cuts diff drain gate nwell pitch source source_layer}

test switch-origin "the origin is the lower-left corner of the diffusion" -body {
    list $left $bottom $top
} -result {10.0 20.0 28.0}

test switch-pitch "fingers of a 0.5 um gate sit 0.79 um apart" -body {
    list [dict get $device pitch] [format %.3f [expr {$right - $left}]]
} -result {0.79 5.030}

test switch-gate-above "the gate strap is above the diffusion" -body {
    expr {[lindex [dict get $device gate] 1] > $top}
} -result 1

test switch-source-below "the source bus is below the diffusion" -body {
    expr {[lindex [dict get $device source] 3] < $bottom}
} -result 1

test switch-drain-middle "the drain bus crosses the middle of the diffusion" -body {
    lassign [dict get $device drain] x1 y1 x2 y2
    expr {$y1 > $bottom && $y2 < $top && $y1 < ($bottom + $top) / 2 && $y2 > ($bottom + $top) / 2}
} -result 1

test switch-bus-sizes "gate strap and buses of a default switch" -body {
    lmap key {gate source drain} {
        lassign [dict get $device $key] x1 y1 x2 y2
        format %.2f [expr {$y2 - $y1}]
    }
} -result {0.29 0.50 0.59}

test switch-bbox "the bounding box holds every part" -body {
    lmap key {diff gate source drain} {inside [dict get $device $key] [dict get $device bbox]}
} -result {1 1 1 1}

test switch-no-well "an nfet has no n-well" -body {
    dict get $device nwell
} -result {}

test switch-cuts "cut counts for 7 strips of 22 rows" -body {
    dict get $device cuts
} -result {licon 154 mcon 154 via1 3 polycont 6 strip {licon 22 mcon 22 via1 1}}

test switch-painted "a switch paints only its own layers" -body {
    lsort [painted_layers]
} -result [lsort {mvndiff mvnmos mvndiffc poly polycont locali viali metal1 via1 metal2}]

# GATE PIN BELOW
fresh_cell geometry_gatepin
set flipped [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 6 -x 10 -y 20 -gatepin bottom]

test switch-gatepin-bottom "-gatepin bottom swaps the gate strap and source bus" -body {
    list [expr {[lindex [dict get $flipped gate] 3] < 20}] \
        [expr {[lindex [dict get $flipped source] 1] > 28}] \
        [dict get $flipped diff]
} -result {1 1 {10.0 20.0 15.03 28.0}}

test switch-gatepin-mirror "-gatepin bottom mirrors about the diffusion" -body {
    lassign [dict get $device gate] x1 y1 x2 y2
    lassign [dict get $flipped gate] u1 v1 u2 v2
    format %.3f [expr {$y1 + $v2 - 2 * 20 - 8}]
} -result 0.000

# P-CHANNEL WELL
fresh_cell geometry_pmos
set pmos [sustim::switch_array -type pfet_g5v0d10v5 -w 10 -l 0.5 -m 12 -x 0 -y 0]

test switch-pmos-well "a 5 V pfet sits in n-well 0.33 um past its diffusion" -body {
    list [dict get $pmos diff] [dict get $pmos nwell]
} -result {{0.0 0.0 9.77 10.0} {-0.33 -0.33 10.1 10.33}}

fresh_cell geometry_pmos_lv
set pmos_lv [sustim::switch_array -type pfet_01v8 -w 0.42 -l 0.15 -x 0 -y 0]

test switch-pmos-lv-well "a small 1.8 V pfet well is grown to 0.84 um" -body {
    lassign [dict get $pmos_lv nwell] x1 y1 x2 y2
    list [format %.2f [expr {$x2 - $x1}]] [format %.2f [expr {$y2 - $y1}]]
} -result {1.09 0.84}

# HEAVY SWITCH
fresh_cell geometry_heavy
set heavy [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 6 -x 0 -y 0 -current 6]

test switch-heavy-buses "6 mA buses are 6 um high at 1 mA per um" -body {
    lmap key {source drain} {
        lassign [dict get $heavy $key] x1 y1 x2 y2
        format %.2f [expr {$y2 - $y1}]
    }
} -result {6.00 6.00}

test switch-heavy-vias "6 mA over three drain strips takes 10 via1 per strap or more" -body {
    expr {[dict get $heavy cuts strip via1] >= 10}
} -result 1

# GUARD RING LAYOUT
fresh_cell geometry_ring
set ring [sustim::guard_ring -type p -voltage hv -box {0 0 10 5}]

test ring-keys "guard_ring returns its boxes" -body {
    lsort [dict keys $ring]
} -result {bbox cuts inner metal nwell sides}

test ring-p-clearance "a 5 V p ring keeps 0.43 um from the box" -body {
    list [dict get $ring inner] [dict get $ring metal]
} -result {{-0.43 -0.43 10.43 5.43} {-0.93 -0.93 10.93 5.93}}

test ring-sides "the four metal sides span the ring" -body {
    dict get $ring sides
} -result {left {-0.93 -0.93 -0.43 5.93} right {10.43 -0.93 10.93 5.93} bottom {-0.93 -0.93 10.93 -0.43} top {-0.93 5.43 10.93 5.93}}

test ring-contact-gaps "contacts are never more than 2 um apart" -body {
    set count [dict get $ring cuts licon]
    set perimeter [expr {2 * (10.93 + 0.93 - 0.5 + 5.93 + 0.93 - 0.5)}]
    expr {$perimeter / $count <= 2.0}
} -result 1

foreach {well clearance} {fill 0.28 ring 0.76} {
    fresh_cell geometry_ring_$well
    set nring [sustim::guard_ring -type n -voltage hv -box {0 0 10 5} -well $well]
    test ring-n-$well "a 5 V n ring with -well $well keeps $clearance um" -body {
        format %.2f [expr {-[lindex [dict get $nring inner] 0]}]
    } -result $clearance

    test ring-n-$well-bbox "the bounding box includes the n-well" -body {
        list [dict get $nring bbox] [dict get $nring nwell]
    } -match glob -result [list [dict get $nring nwell] *]
}

fresh_cell geometry_ring_default_well
test ring-n-default "an n ring fills its inside with n-well by default" -body {
    set nring [sustim::guard_ring -type n -voltage hv -box {0 0 10 5}]
    box values 5um 2.5um 5.01um 2.51um
    select area
    set layers [lindex [what -list] 0]
    select clear
    set layers
} -result nwell

# STRAP AND LABEL
fresh_cell geometry_strap
test strap-box "a strap runs half its width past both ends" -body {
    sustim::strap -layer metal1 -from {8 1} -to {2 1} -width 1
} -result {1.5 0.5 8.5 1.5}

test strap-odd-width "a strap of an odd width keeps its edges on the 5 nm grid" -body {
    sustim::strap -layer metal2 -from {0 3} -to {0 9} -width 0.335
} -result {-0.165 2.835 0.17 9.17}

fresh_cell geometry_label
test label-port "a labelled port carries its index" -body {
    sustim::strap -layer metal2 -from {0 0} -to {5 0} -width 1
    sustim::label -layer metal2 -box {0 -0.5 1 0.5} -name E0 -port 2
    list [port E0 index] [port 2 name]
} -result {2 E0}

test label-plain "a plain label makes no port" -body {
    sustim::label -layer metal2 -box {3 -0.5 4 0.5} -name E1
    port E1 index
} -result {}


# BOXES FOR LAYOUT SCRIPTS
test snap-grid "snap rounds to the 5 nm grid" -body {
    list [sustim::snap 0.1234] [sustim::snap -0.0026] [sustim::snap 2]
} -result {0.125 -0.005 2.0}

test snap-garbled "snap refuses a value that is not a number" -body {
    sustim::snap 1u
} -returnCodes error -match glob -result "snap: value must be a number*"

fresh_cell geometry_paint
test paint-box "paint_box paints the snapped box and returns it" -body {
    sustim::paint_box metal2 {0.0012 0 1.2 0.5031}
} -result {0.0 0.0 1.2 0.505}

test paint-box-empty "paint_box refuses a box with no area" -body {
    sustim::paint_box metal2 {1 0 1 2}
} -returnCodes error -match glob -result "paint_box: -box must have x2 > x1*"

# CELLS
test new-cell-empty "new_cell brings back no shapes, from disk or from memory" -body {
    sustim::new_cell geometry_rebuild
    sustim::paint_box metal1 {0 0 1 1}
    save geometry_rebuild
    sustim::new_cell geometry_rebuild
    box values -10um -10um 10um 10um
    select area
    lindex [what -list] 0
} -result {}

# BOX KEPT
# box values reads in internal units and sets in lambda, so a box put back
# without its unit doubled on every call until Magic ran out of range.
test paint_box-keeps-box "paint_box and label leave the box as they found it" -body {
    fresh_cell box_kept
    box values 1um 2um 3um 4um
    set before [box values]
    sustim::paint_box metal1 {0 0 1 1}
    sustim::label -layer metal1 -box {0 0 1 1} -name A
    sustim::paint_box metal2 {0 0 1 1}
    expr {[box values] eq $before}
} -result 1

cleanupTests
