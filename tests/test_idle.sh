#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/idle.sp
standin=$root/tests/cases/stimulator_idle.spice
work=$root/build/tests/idle
names="idle_ua"
source "$root/tests/bench_common.sh"

# HAND VALUES
# Each supply feeds its own resistor, and each high input (EN0, EN1 at
# VDDL) feeds another.
# check CASE DECK VDD VDDL VDDH_OHMS VDDL_OHMS INPUT_OHMS [LINE ...] passes when
# idle_ua lies within 0.5% of the hand value and on the same side of 1 uA
check() {
    local name=$1 source=$2 vdd=$3 vddl=$4 high=$5 low=$6 input=$7 figures
    shift 7
    figures=$(simulate "$name" "$source" "$standin" ".param vdd=$vdd vddl=$vddl" \
        ".param vddh_ohms=$high vddl_ohms=$low input_ohms=$input" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vdd" "$vddl" "$high" "$low" "$input" $figures <<'PY'
import sys
vdd, vddl, high, low, inputs, *got = map(float, sys.argv[1:])
want = 1e6 * (vdd / high + vddl / low + 2 * vddl / inputs)
print("  hand:", want)
sys.exit(len(got) != 1 or abs(got[0] - want) > 0.005 * want or (got[0] > 1) != (want > 1))
PY
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known "$deck" 5 1.8 10e6 10e6 1e15

# Just inside and just past 1 uA, on each supply and on the inputs.
expect_pass vddh_under "$deck" 5 1.8 5.025e6 1e15 1e15
expect_pass vddh_over "$deck" 5 1.8 4.975e6 1e15 1e15
expect_pass vddl_under "$deck" 5 1.8 1e15 1.809e6 1e15
expect_pass vddl_over "$deck" 5 1.8 1e15 1.791e6 1e15
expect_pass inputs_over "$deck" 5 1.8 1e15 1e15 3.56e6

# The supplies follow the corner.
expect_pass ff_hot_levels "$deck" 5.5 1.98 10e6 10e6 1e15
expect_pass ss_cold_levels "$deck" 4.5 1.62 10e6 10e6 1e15

# The stand-in returns more current to VDDH than its resistors draw, so the bench must stop.
expect_fail backflow "$deck" 5 1.8 10e6 10e6 1e15 ".param back_current=1u"

# BENCH MUTANTS
# Each copy makes one mistake that must not pass: VDDL's sign flipped, the
# inputs left out, VDDH alone.
sed 's/^let vddl_ua = -1e6/let vddl_ua = 1e6/' "$deck" > "$work/flipped.sp"
expect_fail flipped_vddl "$work/flipped.sp" 5 1.8 10e6 10e6 1e15

sed 's/^let idle_ua = vddh_ua + vddl_ua + inputs_ua/let idle_ua = vddh_ua + vddl_ua/' "$deck" > "$work/no_inputs.sp"
expect_fail no_inputs "$work/no_inputs.sp" 5 1.8 1e15 1e15 3.56e6

sed 's/^let idle_ua = vddh_ua + vddl_ua + inputs_ua/let idle_ua = vddh_ua/' "$deck" > "$work/vddh_only.sp"
expect_fail vddh_only "$work/vddh_only.sp" 5 1.8 10e6 10e6 1e15

standin=$work/absent/stimulator_idle.spice expect_fail missing_standin "$deck" 5 1.8 10e6 10e6 1e15

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
expect_fail garbled_deck "$work/garbled.sp" 5 1.8 10e6 10e6 1e15

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
