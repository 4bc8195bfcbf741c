source [file join [file dirname [info script]] helpers.tcl]
source [file join [file dirname [info script]] examples.tcl]

# MAGIC DRC OF EVERY EXAMPLE
foreach name $example::names {
    test drc-$name "Magic's full DRC finds nothing in $name" -body {
        fresh_cell drc_$name
        example::$name
        drc_errors
    } -result 0
}

# CHECK THAT DRC SEES
test drc-planted "Magic's full DRC finds a planted metal1 gap" -body {
    fresh_cell drc_planted
    sustim::strap -layer metal1 -from {0 0} -to {5 0} -width 1
    sustim::strap -layer metal1 -from {0 1.1} -to {5 1.1} -width 1
    expr {[drc_errors] > 0}
} -result 1

cleanupTests
