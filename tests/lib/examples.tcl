namespace eval example {
    variable names {
        nmos_switch nmos_switch_double pmos_switch pmos_switch_double
        nmos_small nmos_odd pmos_lv nmos_hv_minimum pmos_hv_minimum
        nmos_lv_minimum pmos_lv_minimum nmos_heavy routing
        pair_cross_mixed
    }
}

# BRIDGE SWITCHES
proc example::nmos_switch {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -fingers 1 -m 6 -x 0 -y 0]
    sustim::guard_ring -type p -voltage hv -box [dict get $device core]
    return $device
}

proc example::nmos_switch_double {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -fingers 1 -m 6 -x 0 -y 0]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $device core]]
    sustim::guard_ring -type n -voltage hv -box [dict get $ring bbox] -well ring
    return $device
}

proc example::pmos_switch {} {
    set device [sustim::switch_array -type pfet_g5v0d10v5 -w 10 -l 0.5 -fingers 1 -m 12 -x 0 -y 0]
    sustim::guard_ring -type n -voltage hv -box [dict get $device core]
    return $device
}

proc example::pmos_switch_double {} {
    set device [sustim::switch_array -type pfet_g5v0d10v5 -w 10 -l 0.5 -fingers 1 -m 12 -x 0 -y 0]
    set ring [sustim::guard_ring -type n -voltage hv -box [dict get $device core] -well fill]
    sustim::guard_ring -type p -voltage hv -box [dict get $ring bbox]
    return $device
}

# SMALL DEVICES
proc example::nmos_small {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 1 -l 0.5 -fingers 2 -m 1 -x 3 -y -2]
    sustim::guard_ring -type p -voltage hv -box [dict get $device core]
    return $device
}

proc example::nmos_odd {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.6 -fingers 3 -m 1 -x 0 -y 0]
    sustim::guard_ring -type p -voltage hv -box [dict get $device core]
    return $device
}

proc example::pmos_lv {} {
    set device [sustim::switch_array -type pfet_01v8 -w 1 -l 0.5 -fingers 1 -m 1 -x 0 -y 0]
    sustim::guard_ring -type n -voltage lv -box [dict get $device core]
    return $device
}

# MINIMUM SIZES
proc example::nmos_hv_minimum {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 0.42 -l 0.5 -fingers 2 -m 1 -x 0 -y 0 -gatepin bottom]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $device core] -width 0.29]
    sustim::guard_ring -type n -voltage hv -box [dict get $ring bbox] -well ring -width 0.29
    return $device
}

proc example::pmos_hv_minimum {} {
    set device [sustim::switch_array -type pfet_g5v0d10v5 -w 0.42 -l 0.5 -fingers 1 -m 1 -x 0 -y 0]
    set ring [sustim::guard_ring -type n -voltage hv -box [dict get $device core] -width 0.29]
    sustim::guard_ring -type p -voltage hv -box [dict get $ring bbox] -width 0.29
    return $device
}

proc example::nmos_lv_minimum {} {
    set device [sustim::switch_array -type nfet_01v8 -w 0.42 -l 0.15 -fingers 3 -m 1 -x 0 -y 0]
    set ring [sustim::guard_ring -type p -voltage lv -box [dict get $device core] -width 0.29]
    sustim::guard_ring -type n -voltage lv -box [dict get $ring bbox] -well ring -width 0.29
    return $device
}

proc example::pmos_lv_minimum {} {
    set device [sustim::switch_array -type pfet_01v8 -w 0.42 -l 0.15 -fingers 2 -m 2 -x 0 -y 0 -gatepin bottom]
    set ring [sustim::guard_ring -type n -voltage lv -box [dict get $device core] -width 0.29]
    sustim::guard_ring -type p -voltage lv -box [dict get $ring bbox] -width 0.29
    return $device
}

# HEAVY CURRENT
proc example::nmos_heavy {} {
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -fingers 1 -m 6 -x 0 -y 0 -current 6]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $device core]]
    sustim::guard_ring -type n -voltage hv -box [dict get $ring bbox] -well ring
    return $device
}

# STACKS, STRAPS AND LABELS
proc example::routing {} {
    sustim::via_stack -from locali -to metal3 -box {0 0 3 3} -current 6
    sustim::via_stack -from metal1 -to metal2 -box {4 0 8 4} -current 15
    sustim::via_stack -from metal1 -to metal2 -box {9 0 9.32 0.9}
    sustim::via_stack -from poly -to metal1 -box {11 0 11.5 0.5}
    sustim::via_stack -from mvpsubdiff -to metal1 -box {13 0 14 1}
    sustim::strap -layer metal1 -from {0 6} -to {8 6} -width 1 -current 1
    sustim::strap -layer metal2 -from {0 12} -to {30 12} -width 10 -current 6
    sustim::strap -layer metal3 -from {20 0} -to {20 4} -width 0.3
    sustim::label -layer metal2 -box {0 8 2 16} -name VDDH -port 1
    sustim::label -layer metal1 -box {0 5.5 1 6.5} -name VSS
    return {}
}

# RANDOM DRAW
# A cross of two widths whose metal1 straps were too close (design review W2).
proc example::pair_cross_mixed {} {
    set pair [sustim::cc_pair -type pfet_g5v0d10v5 -w {3.815 9.72} -l 0.85 -units 16 \
        -pattern cross -dummies 2 -x 0 -y 0]
    sustim::guard_ring -type n -voltage hv -box [dict get $pair core]
    return $pair
}
