source [file join [file dirname [info script]] helpers.tcl]

# EXAMPLES OF THE REFERENCE PAGE
# Every tcl block of doc/library.md is run as it stands.
set page [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] doc library.md]
set handle [open $page]
set examples [regexp -all -inline {```tcl\n(.*?)```} [read $handle]]
close $handle
set examples [lmap {- code} $examples {set code}]

test reference-count "the reference page has its seven examples" -body {
    llength $examples
} -result 7

set index 0
foreach code $examples {
    incr index
    test reference-example-$index "example $index of the reference page runs clean in Magic's full DRC" -body {
        fresh_cell reference_$index
        uplevel #0 $code
        drc_errors
    } -result 0
}

# The first example is extracted in a cell of its own, since drc(full)
# has already checked the one above.
test reference-example-1-devices "the switch of the first example extracts as asked" -body {
    fresh_cell reference_devices
    uplevel #0 [lindex $examples 0]
    set summary {}
    foreach device [extracted_devices] {
        lassign $device model width length
        dict incr summary "$model w=$width l=$length"
    }
    set summary
} -result {{sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5} 12}

cleanupTests
