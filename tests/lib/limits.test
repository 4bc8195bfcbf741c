source [file join [file dirname [info script]] helpers.tcl]

# MINIMUM WIDTH AND LENGTH
foreach {type width length} {
    nfet_g5v0d10v5 0.42 0.5
    pfet_g5v0d10v5 0.42 0.5
    nfet_01v8 0.42 0.15
    pfet_01v8 0.42 0.15
} {
    set narrower [expr {$width - 0.005}]
    set shorter [expr {$length - 0.005}]

    fresh_cell limit_${type}_minimum
    test limits-$type-minimum "$type at w=$width l=$length is drawn" -body {
        dict get [sustim::switch_array -type $type -w $width -l $length -x 0 -y 0] diff
    } -result [list 0.0 0.0 [expr {(580 + round($length * 1000)) / 1000.0}] $width]

    fresh_cell limit_${type}_narrow
    test limits-$type-narrow "$type at w=$narrower is refused" -body {
        sustim::switch_array -type $type -w $narrower -l $length -x 0 -y 0
    } -returnCodes error -match glob -result "switch_array: -w *below the minimum*"

    fresh_cell limit_${type}_short
    test limits-$type-short "$type at l=$shorter is refused" -body {
        sustim::switch_array -type $type -w $width -l $shorter -x 0 -y 0
    } -returnCodes error -match glob -result "switch_array: -l *below the minimum*"
}

test limits-snap-below "a width that would snap up to the rule is refused" -body {
    fresh_cell limit_snap
    sustim::switch_array -type nfet_01v8 -w 0.4176 -l 0.15 -x 0 -y 0
} -returnCodes error -result "switch_array: -w of 0.4176 um is below the minimum of 0.42 um for nfet_01v8"

# SWITCH CURRENT
# w=1 holds three cuts per strip, and with two fingers the middle drain
# strip carries the whole current, so 0.6 mA is the limit.
test limits-switch-current-at "switch_array takes exactly the cut capacity" -body {
    fresh_cell limit_switch_at
    dict get [sustim::switch_array -type nfet_g5v0d10v5 -w 1 -l 0.5 -fingers 2 -x 0 -y 0 -current 0.6] cuts strip
} -result {licon 3 mcon 3 via1 3}

test limits-switch-current-above "switch_array refuses just above the cut capacity" -body {
    fresh_cell limit_switch_above
    sustim::switch_array -type nfet_g5v0d10v5 -w 1 -l 0.5 -fingers 2 -x 0 -y 0 -current 0.601
} -returnCodes error -match glob -result "switch_array: -current *needs 4 cuts*holds 3"

test limits-switch-current-shared "interior strips share the current of two gates" -body {
    fresh_cell limit_switch_shared
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -m 6 -x 0 -y 0 -current 6]
    expr {[dict get $device cuts strip via1] >= 10}
} -result 1

# CURRENT AS GIVEN
# w=2 holds five cuts per strip, and an inner strip of four fingers
# carries half the current, so 2 mA is the limit of the first three.
foreach {name script message} {
    switch {sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -fingers 4 -x 0 -y 0 -current 2.000001}
        {switch_array: -current of 2.000001 mA needs 6 cuts per strip at 0.2 mA each, but a 2.0 um strip holds 5}
    pair {sustim::cc_pair -type nfet_g5v0d10v5 -w 2 -l 0.5 -units 4 -x 0 -y 0 -current 2.000001}
        {cc_pair: -current of 2.000001 mA needs 6 cuts per strip at 0.2 mA each, but a 2.0 um strip holds 5}
    mirror {sustim::mirror -type nfet_g5v0d10v5 -w 2 -l 1 -ratio {1 1} -units 2 -x 0 -y 0 -current 2.000001}
        {mirror: -current of 2.000001 mA needs 6 cuts per strip at 0.2 mA each, but a 2.0 um strip holds 5}
    stack {sustim::via_stack -from metal1 -to metal2 -box {0 0 0.32 0.9} -current 0.600001}
        {via_stack: -current of 0.600001 mA needs 4 via1 cuts at 0.2 mA each, but the box holds 3}
    strap {sustim::strap -layer metal2 -from {0 0} -to {20 0} -width 2 -current 2.000001}
        {strap: -width of 2.0 um is too narrow for 2.000001 mA at 1 mA per um}
} {
    fresh_cell limit_given_$name
    test limits-current-given-$name "a refused current is quoted as given" -body {
        uplevel #0 $script
    } -returnCodes error -result $message
}

test limits-current-given-at "switch_array takes 2 mA on four fingers of w=2" -body {
    fresh_cell limit_given_at
    dict get [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -fingers 4 -x 0 -y 0 -current 2] cuts strip
} -result {licon 5 mcon 5 via1 5}

# RANGE LIMITS
foreach {name script message} {
    dummies {sustim::cc_pair -type nfet_g5v0d10v5 -w 2 -l 0.5 -units 4 -x 0 -y 0 -dummies 101}
        {cc_pair: -dummies must be a whole number from 0 to 100, got "101"}
    ratio {sustim::mirror -type nfet_g5v0d10v5 -w 2 -l 1 -ratio {1 1001} -units 2 -x 0 -y 0}
        {mirror: -ratio must hold whole numbers from 1 to 1000, got "1001" in "1 1001"}
} {
    fresh_cell limit_range_$name
    test limits-range-$name "a value past its range is refused with the range" -body {
        uplevel #0 $script
    } -returnCodes error -result $message
}

# VIA STACK CURRENT
# A 0.32 x 0.9 um box holds three via1 cuts in a column.
test limits-stack-current-at "via_stack takes exactly three cuts of current" -body {
    fresh_cell limit_stack_at
    sustim::via_stack -from metal1 -to metal2 -box {0 0 0.32 0.9} -current 0.6
} -result {via1 3}

test limits-stack-current-above "via_stack refuses just above three cuts of current" -body {
    fresh_cell limit_stack_above
    sustim::via_stack -from metal1 -to metal2 -box {0 0 0.32 0.9} -current 0.601
} -returnCodes error -match glob -result "via_stack: -current *needs 4 via1 cuts*holds 3"

foreach {name from to box} {
    li-m3 locali metal3 {0 0 1.37 2.11}
    poly-m2 poly metal2 {0 0 0.9 1.3}
    m2-m3 metal2 metal3 {0 0 0.85 0.85}
} {
    fresh_cell limit_${name}_probe
    set capacity [tcl::mathfunc::min {*}[dict values [sustim::via_stack -from $from -to $to -box $box]]]
    set at [format %.3f [expr {0.2 * $capacity}]]
    set above [format %.3f [expr {0.2 * $capacity + 0.001}]]

    test limits-stack-$name-at "via_stack $from to $to takes $at mA" -body {
        fresh_cell limit_${name}_at
        tcl::mathfunc::min {*}[dict values [sustim::via_stack -from $from -to $to -box $box -current $at]]
    } -result $capacity

    test limits-stack-$name-above "via_stack $from to $to refuses $above mA" -body {
        fresh_cell limit_${name}_above
        sustim::via_stack -from $from -to $to -box $box -current $above
    } -returnCodes error -match glob -result "via_stack: -current *"
}

# DESIGN REVIEW R6
test limits-stack-6mA "a 6 mA stack has 30 or more cuts on every level" -body {
    fresh_cell limit_stack_6mA
    set counts [sustim::via_stack -from locali -to metal3 -box {0 0 3 3} -current 6]
    list [dict keys $counts] [expr {[tcl::mathfunc::min {*}[dict values $counts]] >= 30}]
} -result {{mcon via1 via2} 1}

test limits-stack-15mA "a 15 mA stack has 75 or more cuts on every level" -body {
    fresh_cell limit_stack_15mA
    set counts [sustim::via_stack -from locali -to metal3 -box {0 0 4 4} -current 15]
    list [dict keys $counts] [expr {[tcl::mathfunc::min {*}[dict values $counts]] >= 75}]
} -result {{mcon via1 via2} 1}

test limits-stack-15mA-small "a box too small for 15 mA is refused" -body {
    fresh_cell limit_stack_15mA_small
    sustim::via_stack -from metal1 -to metal2 -box {0 0 2.5 2.5} -current 15
} -returnCodes error -match glob -result "via_stack: -current of 15 mA needs 75 via1 cuts*"

# GUARD RING WIDTH
test limits-ring-width-at "guard_ring takes a 0.29 um tap" -body {
    fresh_cell limit_ring_at
    dict get [sustim::guard_ring -type p -voltage hv -box {0 0 2 2} -width 0.29] inner
} -result {-0.43 -0.43 2.43 2.43}

test limits-ring-width-below "guard_ring refuses a 0.285 um tap" -body {
    fresh_cell limit_ring_below
    sustim::guard_ring -type p -voltage hv -box {0 0 2 2} -width 0.285
} -returnCodes error -match glob -result "guard_ring: -width *below the minimum*"

# STRAP WIDTH
test limits-strap-current-at "strap takes 6 mA on 6 um" -body {
    fresh_cell limit_strap_at
    sustim::strap -layer metal2 -from {0 0} -to {20 0} -width 6 -current 6
} -result {-3.0 -3.0 23.0 3.0}

test limits-strap-current-above "strap refuses 6.001 mA on 6 um" -body {
    fresh_cell limit_strap_above
    sustim::strap -layer metal2 -from {0 0} -to {20 0} -width 6 -current 6.001
} -returnCodes error -match glob -result "strap: -width *too narrow*"

foreach {layer minimum} {metal1 0.14 metal2 0.14 metal3 0.3} {
    set below [expr {$minimum - 0.005}]
    test limits-strap-$layer-at "strap takes $minimum um on $layer" -body {
        fresh_cell limit_strap_${layer}_at
        sustim::strap -layer $layer -from {0 0} -to {0 5} -width $minimum
    } -match glob -result {-0.* 5.*}

    test limits-strap-$layer-below "strap refuses $below um on $layer" -body {
        fresh_cell limit_strap_${layer}_below
        sustim::strap -layer $layer -from {0 0} -to {0 5} -width $below
    } -returnCodes error -match glob -result "strap: -width *below the minimum*"
}

cleanupTests
