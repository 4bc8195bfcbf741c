source [file join [file dirname [info script]] helpers.tcl]

# ARRAYS AT HIGH CURRENT
# The first review's nine arrays, which broke LU.2 or LU.3 when their
# buses pushed the ring away from the diffusion.
set index 0
foreach {type w l fingers m current gatepin} {
    pfet_01v8 18.86 2.77 3 6 36.52 top
    nfet_g5v0d10v5 13.26 3.67 7 4 53.434 top
    pfet_01v8 8.165 3.185 6 6 27.603 bottom
    nfet_g5v0d10v5 11.27 2.08 6 5 83.555 bottom
    pfet_g5v0d10v5 13.84 3.34 7 5 54.304 top
    nfet_01v8 8.895 2.18 7 6 98.292 top
    pfet_01v8 11.68 2.285 6 4 62.658 bottom
    nfet_g5v0d10v5 6.405 2.145 7 5 54.345 top
    nfet_g5v0d10v5 15.605 3.16 2 5 37.628 bottom
} {
    incr index
    test latchup-array-$index "Magic's full DRC finds nothing in $type w=$w m=$m at $current mA" -body {
        fresh_cell latchup_array_$index
        array_in_ring -type $type -w $w -l $l -fingers $fingers -m $m -x 0 -y 0 \
            -current $current -gatepin $gatepin
        drc_errors
    } -result 0
}

test latchup-buses-outside "at high current the buses reach past the core" -body {
    fresh_cell latchup_buses
    set device [sustim::switch_array -type nfet_01v8 -w 8.895 -l 2.18 -fingers 7 -m 6 \
        -x 0 -y 0 -current 98.292]
    lassign [dict get $device core] - core_low - core_high
    lassign [dict get $device source] - source_low - source_high
    lassign [dict get $device drain] - drain_low - drain_high
    list [dict get $device source_layer] [format %.2f [expr {$source_high - $source_low}]] \
        [format %.2f [expr {$drain_high - $drain_low}]] \
        [expr {$source_low < $core_low && $drain_high > $core_high}]
} -result {metal2 98.30 98.30 1}

test latchup-light-source "up to 0.5 mA the source bus stays on metal1 inside the core" -body {
    fresh_cell latchup_light
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 2 -l 0.5 -fingers 2 -x 0 -y 0 -current 0.5]
    list [dict get $device source_layer] [expr {[dict get $device core] eq [dict get $device bbox]}]
} -result {metal1 1}

# TAP REACH
# A core of 27 um is the tallest whose middle is 13.5 um from either
# side. A ring of 2 um keeps its contacts within the kit's reach of it.
test latchup-reach-at "an array with a 27 um core is drawn clean in a 2 um ring" -body {
    fresh_cell latchup_reach_at
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 25.61 -l 0.5 -fingers 2 -x 0 -y 0]
    sustim::guard_ring -type p -voltage hv -box [dict get $device core] -width 2
    drc_errors
} -result 0

test latchup-reach-past "a diffusion 5 nm taller is refused on -w" -body {
    fresh_cell latchup_reach_past
    sustim::switch_array -type nfet_g5v0d10v5 -w 25.615 -l 0.5 -fingers 2 -x 0 -y 0
} -returnCodes error -match glob -result "switch_array: -w of 25.615 um makes the core 27.005 um tall*use more fingers"

# A single finger has few collector columns, so its current sets the core.
test latchup-collector-at "one finger takes 7.2 mA within the reach" -body {
    fresh_cell latchup_collector_at
    set device [sustim::switch_array -type nfet_g5v0d10v5 -w 23 -l 0.5 -x 0 -y 0 -current 7.2]
    lassign [dict get $device core] - low - high
    format %.2f [expr {$high - $low}]
} -result 26.71

test latchup-collector-past "one finger refuses 7.201 mA on -current" -body {
    fresh_cell latchup_collector_past
    sustim::switch_array -type nfet_g5v0d10v5 -w 23 -l 0.5 -x 0 -y 0 -current 7.201
} -returnCodes error -match glob -result "switch_array: -current of 7.201 mA makes the core 27.03 um tall*"

# STACKS FROM DIFFUSION
test latchup-stack-ntap "an n tap stack to metal3 draws its n-well and is clean" -body {
    fresh_cell latchup_stack_ntap
    set counts [sustim::via_stack -from nsubdiff -to metal3 -box {0 0 2 2} -current 1]
    list [expr {"nwell" in [painted_layers]}] [drc_errors]
} -result {1 0}

test latchup-stack-mvntap "a 5 V n tap stack draws its n-well and is clean" -body {
    fresh_cell latchup_stack_mvntap
    sustim::via_stack -from mvnsubdiff -to metal1 -box {0 0 1 1} -current 0.4
    list [expr {"nwell" in [painted_layers]}] [drc_errors]
} -result {1 0}

test latchup-stack-tap-area "a tap below its minimum area is refused" -body {
    fresh_cell latchup_stack_tap_area
    sustim::via_stack -from nsubdiff -to locali -box {0 0 0.41 0.17}
} -returnCodes error -match glob -result "via_stack: -box is below the minimum area of a tap*"

test latchup-stack-tap-area-at "a tap of just the minimum area is clean" -body {
    fresh_cell latchup_stack_tap_area_at
    sustim::via_stack -from psubdiff -to locali -box {0 0 0.415 0.17}
    drc_errors
} -result 0

foreach {name arguments} {
    ndiff {-from ndiff -to locali -box {0 0 1 1} -current 0.2}
    pdiff {-from pdiff -to metal3 -box {0 0 2 2} -current 1}
} {
    test latchup-stack-$name "a stack from bare $name is refused" -body {
        fresh_cell latchup_stack_$name
        sustim::via_stack {*}$arguments
    } -returnCodes error -match glob -result "via_stack: -from $name is source or drain diffusion*switch_array"

    test latchup-stack-$name-unpainted "a refused $name stack paints nothing" -body {
        fresh_cell latchup_stack_${name}_unpainted
        catch {sustim::via_stack {*}$arguments}
        painted_layers
    } -result {}
}

cleanupTests
