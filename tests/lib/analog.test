source [file join [file dirname [info script]] helpers.tcl]

# REFUSALS
set good_pair {-type nfet_g5v0d10v5 -w 2 -l 0.5 -units 8 -x 0 -y 0}
set good_mirror {-type nfet_g5v0d10v5 -w 2 -l 1 -ratio {1 1} -units 2 -x 0 -y 0}

foreach {command name option value} {
    cc_pair type-unknown -type nokit
    cc_pair type-low-voltage -type nfet_01v8
    cc_pair w-negative -w -1
    cc_pair w-zero -w 0
    cc_pair w-text -w wide
    cc_pair w-below-rule -w 0.4
    cc_pair w-off-grid -w 2.002
    cc_pair w-three -w {1 2 3}
    cc_pair w-pair-text -w {2 wide}
    cc_pair l-negative -l -0.5
    cc_pair l-zero -l 0
    cc_pair l-text -l long
    cc_pair l-below-rule -l 0.45
    cc_pair l-off-grid -l 0.502
    cc_pair units-fraction -units 4.5
    cc_pair units-text -units many
    cc_pair units-zero -units 0
    cc_pair units-six -units 6
    cc_pair pattern-unknown -pattern ring
    cc_pair dummies-negative -dummies -1
    cc_pair dummies-text -dummies one
    cc_pair x-off-grid -x 0.001
    cc_pair current-negative -current -0.2
    cc_pair current-text -current lots
    cc_pair current-too-high -current 5
    mirror type-unknown -type nokit
    mirror w-negative -w -1
    mirror w-zero -w 0
    mirror w-text -w wide
    mirror w-below-rule -w 0.4
    mirror w-off-grid -w 2.002
    mirror l-negative -l -1
    mirror l-zero -l 0
    mirror l-text -l long
    mirror l-below-rule -l 0.45
    mirror l-off-grid -l 1.001
    mirror ratio-empty -ratio {}
    mirror ratio-one -ratio {1}
    mirror ratio-zero -ratio {1 0}
    mirror ratio-text -ratio {1 two}
    mirror ratio-fraction -ratio {1 1.5}
    mirror units-fraction -units 1.5
    mirror units-zero -units 0
    mirror diode-range -diode 2
    mirror diode-negative -diode -1
    mirror diode-text -diode first
    mirror dummies-negative -dummies -1
    mirror y-text -y low
    mirror current-negative -current -1
    mirror current-zero -current 0
} {
    set good [expr {$command eq "cc_pair" ? $good_pair : $good_mirror}]
    fresh_cell analog_refused_${command}_$name
    test $command-$name "$command refuses $option $value" -body {
        sustim::$command {*}[dict merge $good [list $option $value]]
    } -returnCodes error -match glob -result "$command: $option *"

    test $command-$name-unpainted "$command paints nothing for a bad $option" -body {
        catch {sustim::$command {*}[dict merge $good [list $option $value]]}
        painted_layers
    } -result {}
}

test mirror-ratio-message "mirror names the branches that cannot be centred" -body {
    sustim::mirror {*}[dict merge $good_mirror {-ratio {1 1} -units 1}]
} -returnCodes error -result "mirror: -ratio 1 1 with -units 1 gives branches 0, 1 an odd\
    number of pairs, but only one branch can take the middle pair; use an even -units"

test cc_pair-units-message "cc_pair names the multiple that -units needs" -body {
    sustim::cc_pair {*}[dict merge $good_pair {-units 10 -pattern cross}]
} -returnCodes error -match glob -result "cc_pair: -units of 10 is not a multiple of 4*"

# PATTERNS
test mirror-pattern-11 "two equal branches go A B B A" -body {
    sustim::mirror_pattern {2 2}
} -result {0 1 1 0}

test mirror-pattern-12 "a 1 to 2 mirror goes B A B B A B" -body {
    sustim::mirror_pattern {2 4}
} -result {1 0 1 1 0 1}

test mirror-pattern-odd "an odd branch takes the middle" -body {
    sustim::mirror_pattern {1 2 4}
} -result {2 1 2 0 2 1 2}

# EXTRACTED GATES
# Devices from the .ext file, each with its gate box in um (the device
# line gives the gate's lower left corner in 5 nm units), its gate and
# its two channel terminals.
proc extracted_gates {} {
    set name [cellname list self]
    extract all
    set handle [open $name.ext]
    set gates {}
    foreach line [split [read $handle] \n] {
        if {![string match "device *" $line]} {
            continue
        }
        lassign $line - - model x y - - length width body gate - - first - - second
        regexp {=(\d+)} $length -> length
        regexp {=(\d+)} $width -> width
        set box [lmap value [list $x $y [expr {$x + $length}] [expr {$y + $width}]] {expr {$value * 0.005}}]
        lappend gates [list $box $gate [lsort [list $first $second]] $body]
    }
    close $handle
    return $gates
}

proc centroid {boxes} {
    lassign {0.0 0.0 0.0} area sum_x sum_y
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        set part [expr {($x2 - $x1) * ($y2 - $y1)}]
        set area [expr {$area + $part}]
        set sum_x [expr {$sum_x + $part * ($x1 + $x2) / 2}]
        set sum_y [expr {$sum_y + $part * ($y1 + $y2) / 2}]
    }
    return [list [expr {$sum_x / $area}] [expr {$sum_y / $area}]]
}

proc apart {first second} {
    lassign $first x1 y1
    lassign $second x2 y2
    return [expr {max(abs($x1 - $x2), abs($y1 - $y2))}]
}

proc label_buses {device keys} {
    set port 0
    foreach {key net} $keys {
        lassign [dict get $device $key] layer box
        sustim::label -layer $layer -box $box -name $net -port [incr port]
    }
}

# Boxes of the active devices grouped by gate net or by drain net.
proc grouped {gates by} {
    set groups {}
    foreach gate $gates {
        lassign $gate box net terminals
        if {$net eq "S"} {
            continue
        }
        set key [expr {$by eq "gate" ? $net : [lindex [lsearch -inline -all -not -exact $terminals S] 0]}]
        dict lappend groups $key $box
    }
    return $groups
}

# CC PAIR CENTROIDS
foreach {name arguments} {
    row {-type nfet_g5v0d10v5 -w 2 -l 0.5 -units 8 -pattern row}
    cross {-type nfet_g5v0d10v5 -w 2 -l 0.5 -units 8 -pattern cross -dummies 2}
    wide {-type pfet_g5v0d10v5 -w {12.5 50} -l 2 -units 8 -pattern row}
    wide-cross {-type pfet_g5v0d10v5 -w {1 4} -l 0.5 -units 4 -pattern cross}
} {
    test cc_pair-centroid-$name "the extracted A and B of the $name pair share the drawn centroid" -body {
        fresh_cell analog_centroid_$name
        set pair [sustim::cc_pair {*}$arguments -x 1 -y 2]
        label_buses $pair {source S drain_a DA drain_b DB gate_a GA gate_b GB}
        set groups [grouped [extracted_gates] gate]
        set a [centroid [dict get $groups GA]]
        set b [centroid [dict get $groups GB]]
        list [expr {[apart $a $b] <= 0.005}] [expr {[apart $a [dict get $pair centroid_a]] <= 0.005}] \
            [expr {[apart $b [dict get $pair centroid_b]] <= 0.005}]
    } -result {1 1 1}
}

# A copy of the row's devices relabelled A A B B from the left must fail
# the same check, so the check sees a broken pattern.
test cc_pair-centroid-planted "an A A B B order of the same gates has its centroids apart" -body {
    fresh_cell analog_centroid_planted
    set pair [sustim::cc_pair -type nfet_g5v0d10v5 -w 2 -l 0.5 -units 8 -x 0 -y 0]
    label_buses $pair {source S drain_a DA drain_b DB gate_a GA gate_b GB}
    set boxes [lsort -real -index 0 [concat {*}[dict values [grouped [extracted_gates] gate]]]]
    set half [expr {[llength $boxes] / 2}]
    expr {[apart [centroid [lrange $boxes 0 $half-1]] [centroid [lrange $boxes $half end]]] > 0.005}
} -result 1

# MIRROR CENTROIDS
foreach {name ratio units} {
    1-1 {1 1} 2
    1-2 {1 2} 2
    1-2-4 {1 2 4} 1
} {
    test mirror-centroid-$name "every extracted branch of the $ratio mirror is centred on the drawn centroid" -body {
        fresh_cell analog_mirror_centroid_$name
        set mirror [sustim::mirror -type nfet_g5v0d10v5 -w 1 -l 1 -ratio $ratio -units $units -x 0 -y 0]
        set keys {source S gate G}
        foreach branch [lsearch -all $ratio *] {
            lappend keys drain_$branch D$branch
        }
        label_buses $mirror $keys
        set groups [grouped [extracted_gates] drain]
        set centred {}
        foreach branch [lsearch -all $ratio *] expected [dict get $mirror centroids] {
            set found [centroid [dict get $groups D$branch]]
            lappend centred [expr {[apart $found $expected] <= 0.005
                && [apart $found [lindex [dict get $mirror centroids] 0]] <= 0.005}]
        }
        lsort -unique $centred
    } -result 1
}

# EXTRACTION
proc summary {gates} {
    set result {}
    foreach gate $gates {
        lassign $gate box net terminals body
        lassign $box x1 y1 x2 y2
        dict incr result [list [format %g [expr {$y2 - $y1}]] [format %g [expr {$x2 - $x1}]] $net $terminals $body]
    }
    return [lsort -index 0 -stride 2 $result]
}

test cc_pair-extract-pfet "a PMOS pair in its ring extracts as asked, with the ring as body" -body {
    fresh_cell analog_extract_pair
    set pair [sustim::cc_pair -type pfet_g5v0d10v5 -w {2 4} -l 1 -units 4 -x 0 -y 0]
    set ring [sustim::guard_ring -type n -voltage hv -box [dict get $pair core]]
    label_buses $pair {source S drain_a DA drain_b DB gate_a GA gate_b GB}
    sustim::label -layer metal1 -box [dict get $ring sides left] -name B -port 6
    summary [extracted_gates]
} -result {{2 1 GA {DA S} B} 4 {2 1 S {S S} B} 2 {4 1 GB {DB S} B} 4}

test mirror-extract-diode "a mirror extracts as asked, with its diode branch on the gate" -body {
    fresh_cell analog_extract_mirror
    set mirror [sustim::mirror -type nfet_g5v0d10v5 -w 2.5 -l 10 -ratio {1 2} -units 2 -x 0 -y 0 -diode 1]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $mirror core]]
    label_buses $mirror {source S gate G drain_0 D0}
    sustim::label -layer metal1 -box [dict get $ring sides left] -name B -port 4
    summary [extracted_gates]
} -result {{2.5 10 G {D0 S} B} 4 {2.5 10 G {G S} B} 8 {2.5 10 S {S S} B} 2}

# CROSS STRAPS
# Straps of the two rows of a cross pass between each other over the
# buses. At gate pitches over 0.8 um they were drawn too wide, 0.1 um
# apart in the pair of design review W2 and merged at L = 1 um, which
# shorted every net and still passed DRC.
foreach {name arguments expected} {
    w2 {-type pfet_g5v0d10v5 -w {3.815 9.72} -l 0.85 -units 16 -pattern cross -dummies 2}
        {{3.815 0.85 GA {DA S} B} 16 {3.815 0.85 S {S S} B} 4 {9.72 0.85 GB {DB S} B} 16 {9.72 0.85 S {S S} B} 4}
    long {-type nfet_g5v0d10v5 -w 2 -l 1 -units 8 -pattern cross -dummies 2}
        {{2 1 GA {DA S} B} 8 {2 1 GB {DB S} B} 8 {2 1 S {S S} B} 8}
} {
    test cc_pair-cross-extract-$name "the $name cross extracts with its nets apart" -body {
        fresh_cell analog_cross_extract_$name
        set pair [sustim::cc_pair {*}$arguments -x 0 -y 0]
        set ring [sustim::guard_ring -type [expr {[string match p* [lindex $arguments 1]] ? "n" : "p"}] \
            -voltage hv -box [dict get $pair core]]
        label_buses $pair {source S drain_a DA drain_b DB gate_a GA gate_b GB}
        sustim::label -layer metal1 -box [dict get $ring sides left] -name B -port 6
        summary [extracted_gates]
    } -result $expected
}

# MIRROR BRANCHES
# -diode takes any branch of -ratio (design review W3).
test mirror-extract-four "a mirror of four branches extracts with branch 2 as its diode" -body {
    fresh_cell analog_extract_four
    set mirror [sustim::mirror -type nfet_g5v0d10v5 -w 2 -l 1 -ratio {1 1 1 1} -units 2 -diode 2 -x 0 -y 0]
    set ring [sustim::guard_ring -type p -voltage hv -box [dict get $mirror core]]
    label_buses $mirror {source S gate G drain_0 D0 drain_1 D1 drain_3 D3}
    sustim::label -layer metal1 -box [dict get $ring sides left] -name B -port 6
    summary [extracted_gates]
} -result {{2 1 G {D0 S} B} 4 {2 1 G {D1 S} B} 4 {2 1 G {D3 S} B} 4 {2 1 G {G S} B} 4 {2 1 S {S S} B} 2}

test mirror-diode-last "-diode past the last of four branches is refused" -body {
    sustim::mirror {*}[dict merge $good_mirror {-ratio {1 1 1 1} -diode 4}]
} -returnCodes error -result {mirror: -diode must be a branch from 0 to 3 or empty, got "4"}

# DRC IN RINGS
foreach {name command ring} {
    pair-row {cc_pair -type pfet_g5v0d10v5 -w 12.5 -l 2 -units 16 -pattern row -dummies 1} n
    pair-cross {cc_pair -type nfet_g5v0d10v5 -w 2 -l 0.5 -units 8 -pattern cross -dummies 2} p
    pair-mixed {cc_pair -type nfet_g5v0d10v5 -w {1 3} -l 0.5 -units 4 -pattern cross} p
    pair-wide {cc_pair -type pfet_g5v0d10v5 -w {5 20} -l 2 -units 16 -pattern row -dummies 1} n
    mirror-long {mirror -type nfet_g5v0d10v5 -w 2.5 -l 10 -ratio {1 1} -units 2} p
    mirror-pfet {mirror -type pfet_g5v0d10v5 -w 2 -l 8 -ratio {1 1} -units 2} n
    mirror-three {mirror -type nfet_g5v0d10v5 -w 0.42 -l 0.5 -ratio {1 2 4} -units 1 -diode {}} p
    mirror-four {mirror -type nfet_g5v0d10v5 -w 2 -l 1 -ratio {1 1 1 1} -units 2 -diode 2} p
    pair-cross-long {cc_pair -type nfet_g5v0d10v5 -w 2 -l 1 -units 8 -pattern cross -dummies 2} p
} {
    test analog-drc-$name "Magic's full DRC finds nothing in $name inside its ring" -body {
        fresh_cell analog_drc_$name
        set device [sustim::[lindex $command 0] {*}[lrange $command 1 end] -x 0 -y 0]
        sustim::guard_ring -type $ring -voltage hv -box [dict get $device core]
        drc_errors
    } -result 0
}

cleanupTests
