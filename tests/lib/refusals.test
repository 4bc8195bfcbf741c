source [file join [file dirname [info script]] helpers.tcl]

# BELOW A RULE, BEFORE SNAPPING
foreach {name script message} {
    w-just-below {sustim::switch_array -type nfet_01v8 -w 0.4176 -l 0.15 -x 0 -y 0}
        {switch_array: -w of 0.4176 um is below the minimum of 0.42 um for nfet_01v8}
    l-just-below {sustim::switch_array -type nfet_g5v0d10v5 -w 1 -l 0.4999 -x 0 -y 0}
        {switch_array: -l of 0.4999 um is below the minimum of 0.5 um for nfet_g5v0d10v5}
    ring-just-below {sustim::guard_ring -type p -voltage hv -box {0 0 2 2} -width 0.2876}
        {guard_ring: -width of 0.2876 um is below the minimum of 0.29 um}
    strap-just-below {sustim::strap -layer metal3 -from {0 0} -to {5 0} -width 0.2976}
        {strap: -width of 0.2976 um is below the minimum of 0.3 um for metal3}
} {
    fresh_cell refusal_$name
    test refusal-$name "a value under its rule is refused, not rounded onto it" -body {
        uplevel #0 $script
    } -returnCodes error -result $message
}

# OFF THE 5 NM GRID
foreach {name script message} {
    w-off {sustim::switch_array -type nfet_g5v0d10v5 -w 10.0012 -l 0.5 -x 0 -y 0}
        {switch_array: -w of 10.0012 um is off the 5 nm grid (the nearest point is 10.0 um)}
    l-off {sustim::switch_array -type nfet_g5v0d10v5 -w 10 -l 0.5021 -x 0 -y 0}
        {switch_array: -l of 0.5021 um is off the 5 nm grid (the nearest point is 0.5 um)}
    x-off {sustim::switch_array -type nfet_g5v0d10v5 -w 10 -l 0.5 -x 0.0012 -y 0}
        {switch_array: -x of 0.0012 um is off the 5 nm grid (the nearest point is 0.0 um)}
    ring-width-off {sustim::guard_ring -type p -voltage hv -box {0 0 2 2} -width 0.2901}
        {guard_ring: -width of 0.2901 um is off the 5 nm grid (the nearest point is 0.29 um)}
    ring-box-off {sustim::guard_ring -type p -voltage hv -box {0 0 2.0031 2}}
        {guard_ring: -box of 2.0031 um is off the 5 nm grid (the nearest point is 2.005 um)}
    stack-box-off {sustim::via_stack -from metal1 -to metal2 -box {0 0 1 1.0004}}
        {via_stack: -box of 1.0004 um is off the 5 nm grid (the nearest point is 1.0 um)}
    strap-from-off {sustim::strap -layer metal1 -from {0.0007 0} -to {5 0} -width 1}
        {strap: -from of 0.0007 um is off the 5 nm grid (the nearest point is 0.0 um)}
    label-box-off {sustim::label -layer metal1 -box {0 0 1.0001 1} -name E0}
        {label: -box of 1.0001 um is off the 5 nm grid (the nearest point is 1.0 um)}
} {
    fresh_cell refusal_$name
    test refusal-$name "a value off the grid is refused" -body {
        uplevel #0 $script
    } -returnCodes error -result $message

    test refusal-$name-unpainted "nothing is painted for a value off the grid" -body {
        catch {uplevel #0 $script}
        painted_layers
    } -result {}
}

# ON THE GRID
test refusal-grid-on "a width on the 5 nm grid is drawn as given" -body {
    fresh_cell refusal_grid_on
    lindex [dict get [sustim::switch_array -type nfet_g5v0d10v5 -w 10.005 -l 0.5 -x 0 -y 0] diff] 3
} -result 10.005

# Sums of grid values carry floating-point noise, which is not an error.
test refusal-grid-noise "floating-point noise on a grid value is accepted" -body {
    fresh_cell refusal_grid_noise
    set x [expr {0.1 + 0.2}]
    lindex [dict get [sustim::switch_array -type nfet_g5v0d10v5 -w 1 -l 0.5 -x $x -y 0] diff] 0
} -result 0.3

# ZERO CURRENT
foreach {name script message} {
    switch {sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -x 0 -y 0 -current 0}
        {switch_array: -current must be positive, got 0}
    stack {sustim::via_stack -from metal1 -to metal2 -box {0 0 1 1} -current 0}
        {via_stack: -current must be positive, got 0}
    strap {sustim::strap -layer metal1 -from {0 0} -to {5 0} -width 1 -current 0.0}
        {strap: -current must be positive, got 0.0}
} {
    fresh_cell refusal_zero_$name
    test refusal-zero-current-$name "a current of zero is refused" -body {
        uplevel #0 $script
    } -returnCodes error -result $message
}

test refusal-small-current "a current of 1 nA is drawn with one cut" -body {
    fresh_cell refusal_small_current
    sustim::via_stack -from metal1 -to metal2 -box {0 0 0.32 0.9} -current 0.000001
} -result {via1 3}

# SEVERAL OPTIONS MISSING
foreach {name script message} {
    switch {sustim::switch_array -l 0.5 -y 0}
        {switch_array: -type, -w and -x are required}
    switch-two {sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5}
        {switch_array: -x and -y are required}
    ring {sustim::guard_ring -width 0.5}
        {guard_ring: -type, -voltage and -box are required}
    stack {sustim::via_stack -current 1}
        {via_stack: -from, -to and -box are required}
    strap {sustim::strap -layer metal1}
        {strap: -from, -to and -width are required}
    label {sustim::label -layer metal1}
        {label: -box and -name are required}
} {
    fresh_cell refusal_missing_$name
    test refusal-missing-$name "every missing option is named in one message" -body {
        uplevel #0 $script
    } -returnCodes error -result $message
}

cleanupTests
