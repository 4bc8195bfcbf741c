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

# spacing NAME FILE [STATUS [FIGURE]] passes when the script exits with
# STATUS (0 by default) and prints FIGURE as comparator_um where given
check() {
    local name=$1 file=$2 status=${3:-0} want=${4:-} got code
    klayout -b -r "$script" -rd input="$file" > "$work/$name.log" 2>&1
    code=$?
    got=$(sed -n 's/^spacing: comparator_um = \([0-9.]*\),.*/\1/p' "$work/$name.log")
    echo "  $name: exit $code, comparator_um ${got:-none}"
    [ "$code" -eq "$status" ] || return 1
    [ -z "$want" ] || [ "$got" = "$want" ]
}

# CASES
# Just inside and just past 20 um, straight below and on a diagonal, where
# the largest or the summed offset would pass both.
expect_pass below_inside "$work/below_inside.gds" 0 20.005
expect_pass below_past "$work/below_past.gds" 1 19.995
expect_pass diagonal_inside "$work/diagonal_inside.gds" 0 20.008
expect_pass diagonal_past "$work/diagonal_past.gds" 1 19.992

# The nearer of two comparator transistors counts, in either order.
expect_pass least_first "$work/least_first.gds" 1 19.990
expect_pass least_second "$work/least_second.gds" 1 19.990

# A transistor placed in a turned subcell is measured where it lands.
expect_pass rotated_past "$work/rotated_past.gds" 1 19.990

# Nothing to judge is never a pass.
expect_pass narrow_switch "$work/narrow_switch.gds" 2
expect_pass no_comparator "$work/no_comparator.gds" 2
expect_pass missing_file "$work/absent.gds" 2
head -c 200 "$work/below_inside.gds" > "$work/garbled.gds"
expect_pass garbled_file "$work/garbled.gds" 2
expect_pass no_input "" 2

# THE STIMULATOR
if [ -f "$root/build/gds/sustim_stimulator.gds" ]; then
    expect_pass stimulator "$root/build/gds/sustim_stimulator.gds" 0
else
    report fail "stimulator: build/gds/sustim_stimulator.gds is not built"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
