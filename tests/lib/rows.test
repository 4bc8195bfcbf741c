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

cleanupTests
