source [file join [file dirname [info script]] helpers.tcl]

# SWITCH ARRAY
set good {-type nfet_g5v0d10v5 -w 8 -l 0.5 -fingers 1 -m 6 -x 0 -y 0}

proc switch_with {args} {
    set options [dict merge $::good $args]
    sustim::switch_array {*}$options
}

foreach {name option value} {
    type-unknown -type nokit
    w-negative -w -1
    w-zero -w 0
    w-text -w wide
    w-below-rule -w 0.3
    l-negative -l -0.5
    l-zero -l 0
    l-text -l 1um
    l-below-rule -l 0.4
    fingers-zero -fingers 0
    fingers-fraction -fingers 1.5
    fingers-text -fingers two
    m-zero -m 0
    m-negative -m -2
    m-text -m many
    x-text -x left
    y-text -y {}
    current-negative -current -1
    current-text -current lots
    current-too-high -current 20
    gatepin-unknown -gatepin left
} {
    fresh_cell switch_refused_$name
    test switch_array-$name "switch_array refuses $option $value" -body {
        switch_with $option $value
    } -returnCodes error -match glob -result "switch_array: $option *"

    test switch_array-$name-unpainted "switch_array paints nothing for a bad $option" -body {
        catch {switch_with $option $value}
        painted_layers
    } -result {}
}

test switch_array-unknown-option "switch_array names an unknown option" -body {
    switch_with -strap 2
} -returnCodes error -match glob -result "switch_array: -strap is not an option*"

test switch_array-missing-value "switch_array names an option without a value" -body {
    sustim::switch_array -type nfet_g5v0d10v5 -l 0.5 -x 0 -y 0 -w
} -returnCodes error -result "switch_array: -w needs a value"

test switch_array-missing-type "switch_array names a missing -type" -body {
    sustim::switch_array -w 8 -l 0.5 -x 0 -y 0
} -returnCodes error -result "switch_array: -type is required"

test switch_array-missing-origin "switch_array needs an explicit origin" -body {
    sustim::switch_array -type nfet_g5v0d10v5 -w 8 -l 0.5 -y 0
} -returnCodes error -result "switch_array: -x is required"

# GUARD RING
foreach {name arguments option} {
    type-unknown {-type q -voltage hv -box {0 0 5 5}} -type
    voltage-unknown {-type p -voltage mv -box {0 0 5 5}} -voltage
    box-short {-type p -voltage hv -box {0 0 5}} -box
    box-text {-type p -voltage hv -box {0 0 five 5}} -box
    box-flat {-type p -voltage hv -box {0 0 5 0}} -box
    box-inverted {-type p -voltage hv -box {5 0 0 5}} -box
    width-negative {-type p -voltage hv -box {0 0 5 5} -width -0.5} -width
    width-zero {-type p -voltage hv -box {0 0 5 5} -width 0} -width
    width-text {-type p -voltage hv -box {0 0 5 5} -width thin} -width
    width-below-rule {-type n -voltage lv -box {0 0 5 5} -width 0.2} -width
    well-on-p {-type p -voltage hv -box {0 0 5 5} -well fill} -well
    well-unknown {-type n -voltage hv -box {0 0 5 5} -well deep} -well
    option-unknown {-type n -voltage hv -box {0 0 5 5} -net VDDH} -net
    box-missing {-type n -voltage hv} -box
} {
    fresh_cell ring_refused_$name
    test guard_ring-$name "guard_ring refuses $arguments" -body {
        sustim::guard_ring {*}$arguments
    } -returnCodes error -match glob -result "guard_ring: $option *"

    test guard_ring-$name-unpainted "guard_ring paints nothing for $arguments" -body {
        catch {sustim::guard_ring {*}$arguments}
        painted_layers
    } -result {}
}

# VIA STACK
foreach {name arguments option} {
    from-unknown {-from nokit -to metal1 -box {0 0 1 1}} -from
    to-not-metal {-from locali -to poly -box {0 0 1 1}} -to
    to-below {-from metal2 -to metal1 -box {0 0 1 1}} -to
    to-same {-from metal1 -to metal1 -box {0 0 1 1}} -to
    box-short {-from metal1 -to metal2 -box {0 0 1}} -box
    box-text {-from metal1 -to metal2 -box {0 0 1 top}} -box
    box-flat {-from metal1 -to metal2 -box {0 0 0 1}} -box
    box-too-small {-from metal1 -to metal2 -box {0 0 0.25 0.4}} -box
    box-below-area {-from metal2 -to metal3 -box {0 0 0.4 0.4}} -box
    current-negative {-from metal1 -to metal2 -box {0 0 1 1} -current -2} -current
    current-text {-from metal1 -to metal2 -box {0 0 1 1} -current six} -current
    current-too-high {-from metal1 -to metal2 -box {0 0 1 1} -current 6} -current
    option-unknown {-from metal1 -to metal2 -box {0 0 1 1} -cuts 9} -cuts
} {
    fresh_cell stack_refused_$name
    test via_stack-$name "via_stack refuses $arguments" -body {
        sustim::via_stack {*}$arguments
    } -returnCodes error -match glob -result "via_stack: $option *"

    test via_stack-$name-unpainted "via_stack paints nothing for $arguments" -body {
        catch {sustim::via_stack {*}$arguments}
        painted_layers
    } -result {}
}

# STRAP
foreach {name arguments option} {
    layer-unknown {-layer poly -from {0 0} -to {5 0} -width 1} -layer
    from-short {-layer metal1 -from {0} -to {5 0} -width 1} -from
    from-text {-layer metal1 -from {0 low} -to {5 0} -width 1} -from
    to-diagonal {-layer metal1 -from {0 0} -to {5 5} -width 1} -to
    to-same {-layer metal1 -from {2 3} -to {2 3} -width 1} -to
    to-too-short {-layer metal1 -from {0 0} -to {0.1 0} -width 0.14} -to
    width-negative {-layer metal2 -from {0 0} -to {5 0} -width -1} -width
    width-zero {-layer metal2 -from {0 0} -to {5 0} -width 0} -width
    width-text {-layer metal2 -from {0 0} -to {5 0} -width 1u} -width
    width-below-rule {-layer metal3 -from {0 0} -to {5 0} -width 0.2} -width
    width-for-current {-layer metal1 -from {0 0} -to {5 0} -width 2 -current 6} -width
    current-text {-layer metal1 -from {0 0} -to {5 0} -width 2 -current high} -current
    current-negative {-layer metal1 -from {0 0} -to {5 0} -width 2 -current -1} -current
    option-unknown {-layer metal1 -from {0 0} -to {5 0} -width 2 -net E0} -net
} {
    fresh_cell strap_refused_$name
    test strap-$name "strap refuses $arguments" -body {
        sustim::strap {*}$arguments
    } -returnCodes error -match glob -result "strap: $option *"

    test strap-$name-unpainted "strap paints nothing for $arguments" -body {
        catch {sustim::strap {*}$arguments}
        painted_layers
    } -result {}
}

# LABEL
foreach {name arguments option} {
    layer-unknown {-layer poly -box {0 0 1 1} -name E0} -layer
    box-short {-layer metal1 -box {0 0 1} -name E0} -box
    name-spaces {-layer metal1 -box {0 0 1 1} -name {E 0}} -name
    name-empty {-layer metal1 -box {0 0 1 1} -name {}} -name
    port-zero {-layer metal1 -box {0 0 1 1} -name E0 -port 0} -port
    port-text {-layer metal1 -box {0 0 1 1} -name E0 -port first} -port
    option-unknown {-layer metal1 -box {0 0 1 1} -name E0 -text E0} -text
} {
    fresh_cell label_refused_$name
    test label-$name "label refuses $arguments" -body {
        sustim::label {*}$arguments
    } -returnCodes error -match glob -result "label: $option *"
}

cleanupTests
