source [file join [file dirname [info script]] helpers.tcl]

# SCHEMATICS
proc schematic {name text} {
    set handle [open $name.spice w]
    puts $handle $text
    close $handle
    return $name.spice
}

set inverter [schematic inverter {.subckt inverter A Y VDDH VSS
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 m=1
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 m=1
.ends inverter}]

set good [list -schematic $inverter -subcircuit inverter -rails {VDDH VSS} -exits {A left Y right} -reach 1]

proc rows_with {args} {
    sustim::device_rows {*}[dict merge $::good $args]
}

# REFUSALS
foreach {name options message} [list \
    schematic-missing [list -schematic absent.spice] \
        {read_devices: -schematic cannot be read: *} \
    subcircuit-unknown {-subcircuit buffer} \
        {read_devices: -subcircuit buffer has no devices in inverter.spice} \
    exit-side {-exits {A up}} \
        {device_rows: -exits must be one of left, right, got "up"} \
    exits-odd {-exits {A left Y}} \
        {device_rows: -exits must be a list of net and side pairs, got "A left Y"} \
    skip-unknown {-skip XMQ} \
        {device_rows: -skip names XMQ, which is not in inverter} \
    reach-text {-reach far} \
        {device_rows: -reach must be a number, got "far"} \
    current-unknown {-currents {XMQ 1}} \
        {device_rows: -currents names XMQ, which is not in the rows of inverter} \
    model-unknown [list -schematic [schematic nokit {.subckt inverter A Y VDDH VSS
XMN Y A VSS VSS nokit_nfet L=0.5 W=1
.ends}]] \
        {read_devices: -schematic has XMN on nokit_nfet, which the library does not draw} \
    parameter-text [list -schematic [schematic text {.subckt inverter A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=wide
.ends}]] \
        {read_devices: -schematic has XMN with "W=wide", which is not key=number} \
    parameter-nf [list -schematic [schematic fingers {.subckt inverter A Y VDDH VSS
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5.86 L=0.74 nf=2
.ends}]] \
        {read_devices: -schematic has XM1 with "nf=2" on line 2 ("XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=5.86 L=0.74 nf=2"), but a device line may give only W, L, m and fingers} \
    parameter-unknown [list -schematic [schematic area {.subckt inverter A Y VDDH VSS
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5
+ L=0.5 W=1 ad=1
.ends}]] \
        {read_devices: -schematic has XMN with "ad=1" on line 3 ("XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 ad=1"), but a device line may give only W, L, m and fingers} \
    width-missing [list -schematic [schematic narrow {.subckt inverter A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5
.ends}]] \
        {read_devices: -schematic has XMN without W} \
    rail-body [list -schematic [schematic body {.subckt inverter A Y VDDH VSS
XMP Y A VDDH VSS sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends}]] \
        {device_rows: -schematic has XMP with its source on VDDH and its body on VSS,*} \
] {
    fresh_cell rows_refused_$name
    test device_rows-$name "device_rows refuses $name" -body {
        rows_with {*}$options
    } -returnCodes error -match glob -result $message

    test device_rows-$name-unpainted "device_rows paints nothing for $name" -body {
        catch {rows_with {*}$options}
        painted_layers
    } -result {}
}

test device_rows-parameters "W, L, m and fingers are read in either case" -body {
    dict get [sustim::read_devices [schematic parameters {.subckt inverter A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 M=2 Fingers=2
.ends}] inverter] XMN
} -result {type nfet_g5v0d10v5 voltage hv polarity n drain Y gate A source VSS body VSS m 2 w 2 l 0.5 fingers 2}

test device_rows-missing "device_rows names every missing option" -body {
    sustim::device_rows -exits {A left}
} -returnCodes error -result {device_rows: -schematic, -subcircuit and -rails are required}

test device_rows-exit-unused "an exit that reaches no pin stops the layout" -body {
    fresh_cell rows_exit_unused
    rows_with -exits {A left Z right}
} -returnCodes error -result {inverter: exit Z reaches no pin}

test device_rows-single-pin "a net with one pin and no exit stops the layout" -body {
    fresh_cell rows_single_pin
    rows_with -schematic [schematic lonely {.subckt inverter A Y VDDH VSS
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMN Z A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends}]
} -returnCodes error -result {inverter: net Z reaches the channel at one pin only}

# A DRAWN BLOCK
# The inverter is drawn, checked and extracted in cells of their own.
test device_rows-extracted "the inverter extracts as its schematic" -body {
    fresh_cell rows_extracted
    rows_with
    lsort [lmap device [extracted_devices] {lrange $device 0 2}]
} -result {{sky130_fd_pr__nfet_g5v0d10v5 1 0.5} {sky130_fd_pr__pfet_g5v0d10v5 1 0.5}}

test device_rows-drc "the inverter is clean in Magic's full DRC" -body {
    fresh_cell rows_drc
    rows_with
    drc_errors
} -result 0

test device_rows-result "the result gives rings, tracks and the channel" -body {
    fresh_cell rows_result
    set rows [rows_with]
    list [lsort [dict keys [dict get $rows rings]]] [lsort [dict keys [dict get $rows tracks]]] \
        [llength [dict get $rows channel]]
} -result {{hvn hvp} {A Y} 2}

test device_rows-scratch "the cell being drawn stays the edit cell" -body {
    fresh_cell rows_scratch
    rows_with
    list [cellname list self] [expr {"sustim_scratch" in [cellname list allcells]}]
} -result {rows_scratch 0}

# BODIES
# A PMOS on a second rail has a well and ring of its own, named after its body.
set shifter [schematic shifter {.subckt shifter A Y Z VDDH VDDL VSS
XMDOWNP Y A VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMDOWNN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XMUPP Z Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMUPN Z Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XMKEEPP Z Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1
.ends shifter}]
set bodies [list -schematic $shifter -subcircuit shifter -rails {VDDH VDDL VSS} -exits {A left Z right}]

test device_rows-body-rings "a second body gets its own ring" -body {
    fresh_cell rows_bodies
    set rows [sustim::device_rows {*}$bodies]
    lsort [dict keys [dict get $rows rings]]
} -result {hvn hvp hvp_VDDL}

test device_rows-body-wells "the two PMOS bodies extract as two nets" -body {
    fresh_cell rows_body_wells
    sustim::device_rows {*}$bodies
    set wells {}
    foreach device [extracted_devices] {
        if {[string match *pfet* [lindex $device 0]]} {
            lappend wells [lindex $device 3 3]
        }
    }
    llength [lsort -unique $wells]
} -result 2

test device_rows-body-drc "the two wells are clean in Magic's full DRC" -body {
    fresh_cell rows_body_drc
    sustim::device_rows {*}$bodies
    drc_errors
} -result 0

test device_rows-body-among "a body between two others of its row stops the layout" -body {
    fresh_cell rows_body_among
    sustim::device_rows -schematic [schematic among {.subckt among A Y Z VDDH VDDL VSS
XMUPP Z Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMDOWNP Y A VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMKEEPP Z Y VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1
XMDOWNN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XMUPN Z Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends among}] -subcircuit among -rails {VDDH VDDL VSS} -exits {A left Z right}
} -returnCodes error -result {among: the devices on VDDL lie among those of hvp in one row}

# SOURCE RISERS
# The last PMOS of a row has its source off the rails, so its riser column
# lies past its diffusion and must stay inside the ring.
test device_rows-riser-inside "a source riser at the row's end stays off the ring" -body {
    fresh_cell rows_riser
    rows_with -schematic [schematic stacked {.subckt inverter A Y VDDH VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XMP1 MID A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMP2 Y A MID VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends}]
    set nets {}
    foreach device [extracted_devices] {
        if {[string match *pfet* [lindex $device 0]]} {
            lassign [lindex $device 3] drain gate source body
            lappend nets $drain $source
        }
    }
    llength [lsort -unique $nets]
} -result 3

# WIDTHS IN FINGERS
# W is the width of all fingers together. A W written as a whole number
# was once divided as an integer, so W=3 in two fingers drew two gates
# of 1 um (design review W1).
set split [schematic split {.subckt split A Y VDDH VSS
XMP2 Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 W=3 L=0.75 fingers=2
XMN3 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 fingers=2
.ends split}]

test device_rows-split-extracted "whole widths split into fingers of real width" -body {
    fresh_cell rows_split_extracted
    rows_with -schematic $split -subcircuit split
    lsort [lmap device [extracted_devices] {lrange $device 0 2}]
} -result {{sky130_fd_pr__nfet_g5v0d10v5 3.5 0.5} {sky130_fd_pr__nfet_g5v0d10v5 3.5 0.5} {sky130_fd_pr__pfet_g5v0d10v5 1.5 0.75} {sky130_fd_pr__pfet_g5v0d10v5 1.5 0.75}}

test device_rows-split-drc "the split fingers are clean in Magic's full DRC" -body {
    fresh_cell rows_split_drc
    rows_with -schematic $split -subcircuit split
    drc_errors
} -result 0

test device_rows-split-off-grid "a W whose fingers fall off the grid is refused" -body {
    fresh_cell rows_split_off_grid
    rows_with -schematic [schematic thirds {.subckt inverter A Y VDDH VSS
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=7 L=0.5 fingers=3
.ends}]
} -returnCodes error -result {read_devices: -schematic has XMN with W=7 in 3 fingers, which gives gates of 2.333 um, off the 5 nm grid}

test device_rows-split-fingers "fingers must be a whole number" -body {
    fresh_cell rows_split_fingers
    rows_with -schematic [schematic halves {.subckt inverter A Y VDDH VSS
XMP Y A VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 fingers=1.5
XMN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends}]
} -returnCodes error -result {read_devices: -schematic has XMP with fingers=1.5, which is not a whole number from 1 up}

# SHORT GATES
# One gate of 0.25 um has a gate strap too short for its gate and drain
# columns, so the strap runs on to the left. The widths are the leg's
# decode PMOS.
set short [schematic short {.subckt short A B C X Y Z VDDL VSS
XMP4 X A VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=4
XMP6 Y B VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=6
XMP8 Z C VDDL VDDL sky130_fd_pr__pfet_01v8 L=0.25 W=8
XMN4 X A VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=4
XMN6 Y B VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=6
XMN8 Z C VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=8
.ends short}]
set short_rows [list -schematic $short -subcircuit short -rails {VDDL VSS} \
    -exits {A left B left C left X right Y right Z right} -reach 1]

test device_rows-short-extracted "single gates of 0.25 um extract as one device each" -body {
    fresh_cell rows_short_extracted
    sustim::device_rows {*}$short_rows
    set found {}
    foreach device [extracted_devices] {
        lassign [lindex $device 3] drain gate source body
        lappend found [list {*}[lrange $device 0 2] [expr {$drain eq $source}]]
    }
    lsort $found
} -result [lsort [list \
    {sky130_fd_pr__nfet_01v8 4 0.25 0} {sky130_fd_pr__nfet_01v8 6 0.25 0} {sky130_fd_pr__nfet_01v8 8 0.25 0} \
    {sky130_fd_pr__pfet_01v8 4 0.25 0} {sky130_fd_pr__pfet_01v8 6 0.25 0} {sky130_fd_pr__pfet_01v8 8 0.25 0}]]

test device_rows-short-nets "each pair of short gates shares its input and output" -body {
    fresh_cell rows_short_nets
    sustim::device_rows {*}$short_rows
    set nets {}
    foreach device [extracted_devices] {
        lassign [lindex $device 3] drain gate
        dict lappend nets [lindex $device 1] [list $drain $gate]
    }
    lmap width {4 6 8} {llength [lsort -unique [dict get $nets $width]]}
} -result {1 1 1}

test device_rows-short-drc "single gates of 0.25 um are clean in Magic's full DRC" -body {
    fresh_cell rows_short_drc
    sustim::device_rows {*}$short_rows
    drc_errors
} -result 0

test device_rows-short-strap "only a gate strap too short for two columns runs on" -body {
    fresh_cell rows_short_strap
    set widths {}
    foreach length {0.25 0.5} {
        set shape [sustim::device_array [dict create type pfet_01v8 polarity p w 4 l $length m 1] 0 0]
        lassign [dict get $shape gate] gx1 - gx2
        lassign [dict get $shape drain] rx1 - rx2
        lappend widths [format %.3f [expr {$rx2 - $gx1}]] [format %.3f [expr {$rx1 - $gx1}]]
    }
    set widths
} -result {1.040 0.160 1.380 0.000}

# PACKING
# Each row is packed on its own, so short NMOS fill in under a long PMOS
# whose columns lie at its two ends, and no two columns share an x.
test device_rows-free-column "a column lands a slot or more from every taken column" -body {
    list [sustim::free_column {} 0.5 3.0] [sustim::free_column {1.0} 0.5 3.0] \
        [sustim::free_column {1.0} 1.7 3.0] [sustim::free_column {1.0 1.7} 1.0 3.0] \
        [sustim::free_column {1.0} 0.3 3.0] [sustim::free_column {1.0} 0.35 3.0]
} -result {0.5 1.7 1.7 2.4 0.3 1.7}

test device_rows-free-column-none "no column is free short of the upper end" -body {
    list [sustim::free_column {1.0 1.7} 1.0 2.35] [sustim::free_column {1.0 1.7} 1.0 2.4]
} -result {{} 2.4}

test device_rows-box-distance "distance between boxes, in either order" -body {
    set a {0 0 1 1}
    list [sustim::box_distance $a {2 0 3 1}] [sustim::box_distance {2 0 3 1} $a] \
        [sustim::box_distance $a {4 5 6 7}] [sustim::box_distance {4 5 6 7} $a] \
        [sustim::box_distance $a {0.5 0.5 2 2}] [sustim::box_distance $a {1 0 2 1}]
} -result {1.0 1.0 5.0 5.0 0.0 0.0}

# The long PMOS has its source off the rails, so its riser column lies at
# its right end, which a placer with one cursor for both rows would have
# had to pass before placing the next NMOS.
set tucked [schematic tucked {.subckt tucked A B Y Z VDDH VSS
XMTOP MID B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
XMLONG Y A MID VDDH sky130_fd_pr__pfet_g5v0d10v5 L=8 W=0.42
XMN1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XMN2 Z B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XMP2 Z B VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1
.ends tucked}]
set tucked_rows [list -schematic $tucked -subcircuit tucked -rails {VDDH VSS} -exits {A left B left Y right Z right} -reach 1]

test device_rows-packed-under "an NMOS sits under the long PMOS" -body {
    fresh_cell rows_packed_under
    set rows [sustim::device_rows {*}$tucked_rows]
    lassign [dict get $rows placed XMLONG bbox] lx1 - lx2
    lassign [dict get $rows placed XMN2 bbox] x1 - x2
    expr {$x1 >= $lx1 && $x2 <= $lx2}
} -result 1

test device_rows-packed-columns "the packed rows' metal2 columns all differ in x" -body {
    fresh_cell rows_packed_columns
    sustim::device_rows {*}$tucked_rows
    drc_errors
} -result 0

test device_rows-packed-extracted "the packed rows extract as their schematic" -body {
    fresh_cell rows_packed_extracted
    sustim::device_rows {*}$tucked_rows
    set found {}
    foreach device [extracted_devices] {
        lassign [lindex $device 3] drain gate source body
        lappend found [list [lindex $device 0] [lindex $device 2] [expr {$drain eq $source}]]
    }
    lsort $found
} -result [lsort {{sky130_fd_pr__nfet_g5v0d10v5 0.5 0} {sky130_fd_pr__nfet_g5v0d10v5 0.5 0} {sky130_fd_pr__pfet_g5v0d10v5 0.5 0} {sky130_fd_pr__pfet_g5v0d10v5 0.5 0} {sky130_fd_pr__pfet_g5v0d10v5 8 0}}]

test device_rows-packed-nets "packing keeps the nets: Y joins the long PMOS and XMN1, and the gates A and B differ" -body {
    fresh_cell rows_packed_nets
    sustim::device_rows {*}$tucked_rows
    set ends [dict create]
    foreach device [extracted_devices] {
        lassign [lindex $device 3] drain gate source
        if {[lindex $device 2] == 0.5 && [string match *nfet* [lindex $device 0]]} {
            dict lappend ends $gate [list $drain $source]
        } elseif {[lindex $device 2] == 8} {
            dict lappend ends $gate [list $drain $source]
        }
    }
    set shared {}
    dict for {gate pairs} $ends {
        if {[llength $pairs] == 2} {
            lassign $pairs first second
            lappend shared [llength [lmap net $first {expr {$net in $second ? $net : [continue]}}]]
        }
    }
    list [dict size $ends] $shared
} -result {2 1}

cleanupTests
