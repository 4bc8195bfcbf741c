#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/long/cycles.sp
standin=$root/tests/cases/stimulator_ideal.spice
library=$root/build/model/stim_ctrl.so
work=$root/build/tests/cycles
source "$root/tests/bench_common.sh"

rm -rf "$work"
mkdir -p "$work"

# cycles NAME [LINE ...] runs the timing bench on the ideal stimulator with
# LINE added before .end
cycles() {
    local name=$1
    shift
    rm -rf "${work:?}/$name"
    run_cosim "$work/$name" "${source:-$deck}" ".include $standin" "$@"
}

# check NAME PERIODS [LINE ...] passes when the bench counts PERIODS active
# periods, ends with N2 at 63 and prints a time per period that is its run
# time over that count
check() {
    local name=$1 periods=$2 folder=$work/$1 figures
    shift 2
    cycles "$name" "$@" || return 1
    figures=$(for figure in run_seconds seconds_per_period active_periods n2_final; do
        figure "$folder" $figure || echo missing; done)
    echo "  $name:" $figures
    python3 - "$periods" $figures <<'PY'
import sys
try:
    periods, seconds, per_period, active, n2 = map(float, sys.argv[1:])
except ValueError:
    sys.exit(1)
sys.exit(active != periods or n2 != 63 or seconds <= 0
         or abs(per_period * active - seconds) > 1e-6 * seconds + 1e-9)
PY
}

# CASES
# Twelve cycles are 492 phase-1 and gap periods and 699 phase-2 periods, as
# under the flipped-sign fault. Five cycles reach 63 at their last update.
expect_pass twelve_cycles 1191
expect_pass five_cycles 463 ".param cycles=5 phase2_periods=258"
expect_pass load_1 1191 ".param load=1"

# A stop before the last update, and four cycles that end at N2 = 62.
expect_fail short_stop 463 ".param cycles=5 phase2_periods=250"
expect_fail four_cycles 392 ".param cycles=4 phase2_periods=196"

library=$work/absent/stim_ctrl.so expect_fail missing_model 1191

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
source=$work/garbled.sp expect_fail garbled_deck 1191

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
