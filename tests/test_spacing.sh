#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/rules/spacing.py
work=$root/build/tests/spacing
: "${PYTHON_EXE:=/opt/eda/bin/python}"
source "$root/tests/bench_common.sh"

rm -rf "$work"
mkdir -p "$work"
if ! "$PYTHON_EXE" "$root/tests/cases/spacing_cases.py" "$work" > "$work/cases.log" 2>&1; then
    cat "$work/cases.log"
    echo "0 passed, 1 failed"
    exit 1
fi

# check NAME FILE STATUS [WANT ...] passes when the script exits with STATUS
# and meets every WANT: NAME=VALUE for a printed figure, misses=N for the
# number of spacing.2 lines, says=TEXT for text that the log must hold
check() {
    local name=$1 file=$2 status=$3 log=$work/$1.log code want key got
    shift 3
    klayout -b -r "$script" -rd input="$file" > "$log" 2>&1
    code=$?
    echo "  $name: exit $code, comparator_um $(figure comparator_um), low_voltage_um $(figure low_voltage_um)"
    [ "$code" -eq "$status" ] || return 1
    for want in "$@"; do
        key=${want%%=*}
        case $key in
            says) grep -qF -- "${want#says=}" "$log" || return 1 ;;
            misses) got=$(grep -c '^spacing\.2:' "$log"); [ "$got" = "${want#*=}" ] || return 1 ;;
            *) got=$(figure "$key"); [ "$got" = "${want#*=}" ] || return 1 ;;
        esac
    done
}

figure() {
    sed -n "s/^spacing: $1 = \([0-9.]*\),.*/\1/p" "$log" | grep . || echo none
}

# COMPARATOR
# Just inside and just past 20 um, straight below and on a diagonal, where
# the largest or the summed offset would pass both.
expect_pass below_inside "$work/below_inside.gds" 0 comparator_um=20.005
expect_pass below_past "$work/below_past.gds" 1 comparator_um=19.995
expect_pass diagonal_inside "$work/diagonal_inside.gds" 0 comparator_um=20.008
expect_pass diagonal_past "$work/diagonal_past.gds" 1 comparator_um=19.992

# The nearer of two comparator transistors counts, in either order.
expect_pass least_first "$work/least_first.gds" 1 comparator_um=19.990
expect_pass least_second "$work/least_second.gds" 1 comparator_um=19.990

# A transistor placed in a turned subcell is measured where it lands.
expect_pass rotated_past "$work/rotated_past.gds" 1 comparator_um=19.990

# 1.8 V TRANSISTORS
# The comparator lies 40 um away in these, so only spacing.2 can miss.
expect_pass leg_inside "$work/leg_inside.gds" 0 low_voltage_um=20.010 misses=0
expect_pass leg_past "$work/leg_past.gds" 1 low_voltage_um=19.990 misses=1 \
    "says=1.8 V transistor at (-1.000, -20.990) is 19.990 um"
expect_pass top_past "$work/top_past.gds" 1 low_voltage_um=19.990 misses=1 \
    "says=1.8 V transistor at (19.000, -20.990) is 19.990 um"

# The nearer of two is reported, in either order, and each miss is listed.
expect_pass nearest_first "$work/nearest_first.gds" 1 low_voltage_um=19.990 misses=1 \
    "says=1.8 V transistor at (-1.000, -20.990) is 19.990 um"
expect_pass nearest_second "$work/nearest_second.gds" 1 low_voltage_um=19.990 misses=1 \
    "says=1.8 V transistor at (-1.000, -20.990) is 19.990 um"
expect_pass both_past "$work/both_past.gds" 1 low_voltage_um=19.500 misses=2 \
    "says=1.8 V transistor at (9.000, -20.500) is 19.500 um" \
    "says=1.8 V transistor at (-1.000, -20.990) is 19.990 um"

# A 5 V transistor under hvi may sit close.
expect_pass thick_near "$work/thick_near.gds" 0 comparator_um=40.000 low_voltage_um=40.000 misses=0

# Nothing to judge is never a pass.
expect_pass narrow_switch "$work/narrow_switch.gds" 2 "says=has no bridge switch"
expect_pass no_comparator "$work/no_comparator.gds" 2 "says=has no cell sustim_comparator"
expect_pass no_low_voltage "$work/no_low_voltage.gds" 2 "says=has no 1.8 V transistor"
expect_pass missing_file "$work/absent.gds" 2 "says=does not exist"
head -c 200 "$work/below_inside.gds" > "$work/garbled.gds"
expect_pass garbled_file "$work/garbled.gds" 2 "says=cannot read"
expect_pass no_input "" 2 "says=no input given"

# THE STIMULATOR
if [ -f "$root/build/gds/sustim_stimulator.gds" ]; then
    expect_pass stimulator "$root/build/gds/sustim_stimulator.gds" 0
else
    report fail "stimulator: build/gds/sustim_stimulator.gds is not built"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
