#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/long/shifter.sp
standin=$root/tests/cases/leg_shifters.spice
work=$root/build/tests/shifter_long
names="high_side_v low_side_v run_seconds"
source "$root/tests/bench_common.sh"

# HAND VALUES
# Each stand-in shifter follows POL above its own VDDL level, 0.7 V for HS5
# and 1.1 V for LS5 unless a case says otherwise, 20 ns after each edge. The
# search steps by the corner's VDDL / 1024 and reports the first step that
# follows, so each figure lies at or above its level and at most a step above.
# A shifter slower than 50 ns never follows and reports the corner's VDDL.
# check CASE VDD VDDL HIGH LOW [LINE ...]
check() {
    local name=$1 vdd=$2 vddl=$3 high=$4 low=$5 figures
    shift 5
    figures=$(simulate "$name" "$deck" "$standin" ".param vdd=$vdd vddl=$vddl" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vddl" "$high" "$low" $figures <<'PY'
import sys
vddl, high, low, *got = map(float, sys.argv[1:])
step = vddl / 1024
print("  hand:", high, low, "step", step)
sys.exit(len(got) != 3
         or any(not -1e-9 <= g - w <= step + 1e-9 for g, w in zip(got[:2], [high, low]))
         or got[2] < 0)
PY
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known 5 1.8 0.7 1.1
expect_pass low_corner 4.5 1.62 0.7 1.1
expect_pass high_corner 5.5 1.98 0.7 1.1
expect_pass reversed 5 1.8 1.1 0.7 ".param high_vddl=1.1 low_vddl=0.7"

# A level just above a step of the search, 399 and 626 steps of 1.8 V / 1024.
expect_pass just_above_step 5 1.8 0.70137 1.100391 ".param high_vddl=0.70137 low_vddl=1.100391"

# A shifter that never follows at the corner's own level.
expect_pass never 5 1.8 1.8 1.8 ".param high_vddl=2 low_vddl=2"

# DELAY
# Followers at every level: 40 ns report the lowest step, 60 ns the corner's VDDL.
expect_pass fast_everywhere 5 1.8 0 0 ".param high_vddl=0 low_vddl=0 high_delay=40n low_delay=40n"
expect_pass slow_everywhere 5 1.8 1.8 1.8 ".param high_vddl=0 low_vddl=0 high_delay=60n low_delay=60n"
expect_pass slow_high_side 5 1.8 1.8 0 ".param high_vddl=0 low_vddl=0 high_delay=60n low_delay=40n"
expect_pass slow_low_side 5 1.8 0 1.8 ".param high_vddl=0 low_vddl=0 high_delay=40n low_delay=60n"

# BENCH MUTANTS
# Each copy makes one mistake that must not pass: the shifters searched in
# each other's place, each read with the other's edges, and 100 ns allowed.
sed 's/^    if index = 0$/    if index = 1/' "$deck" > "$work/swapped.sp"
deck=$work/swapped.sp expect_fail swapped_search 5 1.8 0.7 1.1

sed -e 's/xdut\.hs5/xdut.TEMP/g' -e 's/xdut\.ls5/xdut.hs5/g' -e 's/xdut\.TEMP/xdut.ls5/g' "$deck" > "$work/swapped_nodes.sp"
deck=$work/swapped_nodes.sp expect_fail swapped_nodes 5 1.8 0.7 1.1

sed 's/allowed=50n/allowed=100n/' "$deck" > "$work/slow_allowed.sp"
deck=$work/slow_allowed.sp expect_fail allowed_100n 5 1.8 1.8 1.8 ".param high_vddl=0 low_vddl=0 high_delay=60n low_delay=60n"

standin=$work/absent/leg_shifters.spice expect_fail missing_standin 5 1.8 0.7 1.1

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck 5 1.8 0.7 1.1

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
