source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] examples.tcl]

proc device_summary {devices} {
    set summary {}
    foreach device $devices {
        lassign $device model width length
        dict incr summary "$model w=$width l=$length"
    }
    return $summary
}

proc label_switch {device ring} {
    sustim::label -layer metal1 -box [dict get $device gate] -name G -port 1
    sustim::label -layer [dict get $device source_layer] -box [dict get $device source] -name S -port 2
    sustim::label -layer metal2 -box [dict get $device drain] -name D -port 3
    sustim::label -layer metal1 -box [dict get $ring sides left] -name B -port 4
}

# DEVICES IN THEIR RINGS
foreach {name expected} {
    nmos_switch_double {{sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5} 6}
    pmos_switch_double {{sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5} 12}
    nmos_small {{sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5} 2}
    nmos_odd {{sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.6} 3}
    pmos_lv {{sky130_fd_pr__pfet_01v8 w=1 l=0.5} 1}
    nmos_lv_minimum {{sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} 3}
    pmos_lv_minimum {{sky130_fd_pr__pfet_01v8 w=0.42 l=0.15} 4}
} {
    test extract-$name "$name extracts as [lindex $expected 0]" -body {
        fresh_cell extract_$name
        example::$name
        device_summary [extracted_devices]
    } -result $expected
}

# HIGH CURRENT
# Two of the first review's arrays, whose buses run on metal2 past the ring.
foreach {name type w l fingers m current gatepin expected} {
    nmos_heavy nfet_g5v0d10v5 13.26 3.67 7 4 53.434 top {{sky130_fd_pr__nfet_g5v0d10v5 w=13.26 l=3.67} 28}
    pmos_heavy pfet_g5v0d10v5 13.84 3.34 7 5 54.304 top {{sky130_fd_pr__pfet_g5v0d10v5 w=13.84 l=3.34} 35}
} {
    test extract-$name "$name extracts as [lindex $expected 0]" -body {
        fresh_cell extract_$name
        array_in_ring -type $type -w $w -l $l -fingers $fingers -m $m \
            -x 0 -y 0 -current $current -gatepin $gatepin
        device_summary [extracted_devices]
    } -result $expected
}

# TERMINALS
# Every finger must land between the source and drain buses, which also
# shows that the strips alternate and that no strap shorts to its neighbour.
foreach {name type fingers units current} {
    even nfet_g5v0d10v5 1 6 0.2
    odd nfet_g5v0d10v5 3 1 0.2
    flipped pfet_g5v0d10v5 2 2 0.2
    heavy nfet_g5v0d10v5 3 2 3
    heavy-flipped pfet_g5v0d10v5 2 2 2
} {
    test extract-terminals-$name "each finger of the $name array joins S, G, D and B" -body {
        fresh_cell extract_terminals_$name
        set arguments [list -type $type -w 2 -l 0.5 -fingers $fingers -m $units -x 0 -y 0 -current $current]
        if {[string match *flipped $name]} {
            lappend arguments -gatepin bottom
        }
        set device [sustim::switch_array {*}$arguments]
        set ring [sustim::guard_ring -type [expr {$type eq "nfet_g5v0d10v5" ? "p" : "n"}] \
            -voltage hv -box [dict get $device core]]
        label_switch $device $ring
        lsort -unique [lmap device [extracted_devices] {
            lassign [lindex $device 3] drain gate source body
            list [lsort [list $drain $source]] $gate $body
        }]
    } -result {{{D S} G B}}
}

cleanupTests
