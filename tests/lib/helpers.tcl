package require tcltest
namespace import -force ::tcltest::*

# CELLS
proc fresh_cell {name} {
    load $name
    drc off
    box values -1000um -1000um 1000um 1000um
    erase *
    erase labels
    select clear
    box values 0 0 0 0
}

proc painted_layers {} {
    box values -1000um -1000um 1000um 1000um
    select area
    set layers [lindex [what -list] 0]
    select clear
    return $layers
}

# ARRAYS IN RINGS
# An array in the tap ring of its own type, drawn around its core.
proc array_in_ring {args} {
    set device [sustim::switch_array {*}$args]
    set type [dict get $args -type]
    set ring [expr {[string match n* $type] ? "p" : "n"}]
    set voltage [expr {[string match *g5v0d10v5 $type] ? "hv" : "lv"}]
    sustim::guard_ring -type $ring -voltage $voltage -box [dict get $device core]
    return $device
}

# MAGIC DRC
proc drc_errors {} {
    drc on
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count} {
        puts "DRC in [cellname list self]: [drc listall why]"
    }
    select clear
    drc off
    return $count
}

# EXTRACTION
proc extracted_devices {} {
    set name [cellname list self]
    extract all
    ext2spice lvs
    ext2spice
    set file [open $name.spice]
    set devices {}
    foreach line [split [read $file] \n] {
        if {[string match X* $line]} {
            regexp {\sw=(\S+)} $line -> width
            regexp {\sl=(\S+)} $line -> length
            lappend devices [list [lindex $line 5] $width $length [lrange $line 1 4]]
        }
    }
    close $file
    return $devices
}

# REFUSALS
proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    return $message
}
