package ifneeded sustim 0.1 [list apply {{dir} {
    foreach file {sustim.tcl switch_array.tcl guard_ring.tcl routing.tcl device_rows.tcl analog.tcl} {
        uplevel #0 [list source [file join $dir $file]]
    }
    package provide sustim 0.1
}} $dir]
