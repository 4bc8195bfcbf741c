#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/switching.sp
standin=$root/tests/cases/channel_delays.spice
work=$root/build/tests/switching
names="deadtime_rise_ns deadtime_fall_ns delay_rise_ns delay_fall_ns"
source "$root/tests/bench_common.sh"

# HAND VALUES
# Dead times are the line delays apart, and each delay is one line delay.
# The stand-in switches at half of VDDL, where the bench times POL0, and its
# 10 Ohm with 10 pF adds 0.07 ns to each delay.
# check CASE CHANNEL RISE FALL [LINE ...] passes when all four lie within 0.3 ns
check() {
    local name=$1 channel=$2 rise=$3 fall=$4 figures
    shift 4
    figures=$(simulate "$name" "$deck" "$channel" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$rise" "$fall" $figures <<'PY'
import sys
rise, fall, *got = map(float, sys.argv[1:])
want = [rise, fall, 13.07, 4.07]
sys.exit(any(abs(g - w) > 0.3 for g, w in zip(got, want)) or len(got) != 4)
PY
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known "$standin" 10 8

# The two dead times differ, so swapped edges must miss.
expect_fail swapped "$standin" 8 10

# A low-side hold of 12.5 ns moves the fall dead time by 0.5 ns, just past the tolerance.
expect_fail moved "$standin" 10 8 ".param low_side_hold=12.5n"

expect_fail missing_standin "$work/absent/channel_delays.spice" 10 8

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck "$standin" 10 8

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
