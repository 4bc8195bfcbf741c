#!/bin/bash
set -u

# The detector bench's falling threshold against a second method, once per
# corner: VDDL comes down a staircase of held levels 10 mV apart, with the
# wake pulses running, and the step at which HOLD rises must bracket assert_v
# of the bench's 2 mV/us ramp. Runs on the schematic outside CI:
#   bash tests/test_detector_levels.sh [CORNER ...]
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/tests/detector_levels
config=signoff/crossings.toml
step_mv=10
tolerance_mv=15
passed=0
failed=0

report() {
    if [ "$1" = pass ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
    fi
    echo "$(echo "$1" | tr a-z A-Z) $2"
}

# STAIRCASE
# staircase FOLDER HEADER CELLS TOP prints step_trip_v, the middle of the step
# at which HOLD rose, or fails
staircase() {
    local folder=$1 header=$2 cells=$3 top=$4
    rm -rf "$folder"
    mkdir -p "$folder"
    printf 'set num_threads=1\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
    cp "$cells" "$folder/cells.spice"
    {
        cat "$header"
        echo ".include cells.spice"
        cat <<EOF
.param top=$top step=${step_mv}m hold=20u

VDDH VDDH 0 {vdd}
VDDL VDDL 0 PWL(0 {vddl} {hold} {vddl} {hold + 1u} {top}
+ {hold + 1u + 1 * hold} {top} {hold + 1u + 1 * hold + 10n} {top - 1 * step}
+ {hold + 1u + 2 * hold} {top - 1 * step} {hold + 1u + 2 * hold + 10n} {top - 2 * step}
+ {hold + 1u + 3 * hold} {top - 2 * step} {hold + 1u + 3 * hold + 10n} {top - 3 * step}
+ {hold + 1u + 4 * hold} {top - 3 * step} {hold + 1u + 4 * hold + 10n} {top - 4 * step}
+ {hold + 1u + 5 * hold} {top - 4 * step} {hold + 1u + 5 * hold + 10n} {top - 5 * step}
+ {hold + 1u + 6 * hold} {top - 5 * step} {hold + 1u + 6 * hold + 10n} {top - 6 * step}
+ {hold + 1u + 7 * hold} {top - 6 * step} {hold + 1u + 7 * hold + 10n} {top - 7 * step}
+ {hold + 1u + 8 * hold} {top - 7 * step} {hold + 1u + 8 * hold + 10n} {top - 8 * step}
+ {hold + 1u + 9 * hold} {top - 8 * step} {hold + 1u + 9 * hold + 10n} {top - 9 * step}
+ {hold + 1u + 10 * hold} {top - 9 * step} {hold + 1u + 10 * hold + 10n} {top - 10 * step}
+ {hold + 1u + 11 * hold} {top - 10 * step} {hold + 1u + 11 * hold + 10n} {top - 11 * step}
+ {hold + 1u + 12 * hold} {top - 11 * step} {hold + 1u + 12 * hold + 10n} {top - 12 * step})

* the legs' wake device, on for 1 us in every 5 us
VWAKE WAKEGATE 0 PULSE({vdd} 0 1u 1n 1n 1u 5u)
XMWAKE WAKE WAKEGATE VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=0.42
XDUT HOLD WAKE VDDH VDDL 0 sustim_detector
CHOLD HOLD 0 20f

.control
* The staircase starts at 21 us, 20 us a step, 13 steps.
tran 20n 281u
let half = v(vddh) / 2
meas tran rise_time when v(hold)=half rise=1 from=21u
let level = floor((rise_time - 21e-6) / 20e-6)
let step_trip_v = $top - (level - 0.5) * $step_mv * 1e-3
if level >= 1 & level < 13
  print step_trip_v
else
  echo error: HOLD rose outside the staircase
  quit 1
end
.endc
.end
EOF
    } > "$folder/run.sp"
    (cd "$folder" && timeout 600 ngspice -b run.sp > run.log 2>&1) || return 1
    ! grep -qiE '^ *(error|fatal)|failed!' "$folder/run.log" || return 1
    sed -n 's/^step_trip_v = *\([-+.0-9eE]*\).*/\1/p' "$folder/run.log" | grep .
}

# COMPARE
# compare CORNER passes when the staircase brackets the bench's assert_v
# within the tolerance, and keeps the staircase's level in CORNER.trip
compare() {
    local corner=$1 out=$work/$1.bench.log folder assert top trip
    rm -f "$work/$corner.trip"
    (cd "$root" && signoff sim $config detector --schematic --corner "$corner") > "$out" 2>&1
    assert=$(grep -o "[ ,]assert_v=[-+.0-9eE]*" "$out" | head -1 | cut -d= -f2)
    if [ -z "$assert" ]; then
        report fail "$corner: no assert_v in the bench's output ($out)"
        return
    fi
    folder=$root/build/signoff/crossings.sim.detector/spec/detector/$corner
    sed '/^\.include cells\.spice/,$d' "$folder/run.sp" > "$work/$corner.header"
    cp "$folder/cells.spice" "$work/$corner.cells"
    top=$(python3 -c "print(round($assert + 0.06, 3))")
    if ! trip=$(staircase "$work/$corner" "$work/$corner.header" "$work/$corner.cells" "$top"); then
        report fail "$corner: the staircase run failed ($work/$corner/run.log)"
        return
    fi
    echo "$trip" > "$work/$corner.trip"
    if python3 -c "import sys; sys.exit(abs($trip - $assert) * 1000 > $tolerance_mv)"; then
        report pass "$corner: assert_v $assert V, staircase $trip V"
    else
        report fail "$corner: assert_v $assert V, staircase $trip V, more than $tolerance_mv mV apart"
    fi
}

mkdir -p "$work"
rm -f "$work"/*.trip "$work"/*.bench.log
for corner in ${*:-tt ss_cold ff_hot sf_cold fs_cold}; do
    compare "$corner"
done

# The rising threshold lies a hysteresis above, so a bench that took the
# wrong edge must miss at tt, where the hysteresis exceeds the tolerance. The
# bench's run and the staircase of tt above serve for it.
release=$(grep -o "[ ,]active_release_v=[-+.0-9eE]*" "$work/tt.bench.log" 2>/dev/null | head -1 | cut -d= -f2)
trip=$(cat "$work/tt.trip" 2>/dev/null)
if [ -z "$release" ] || [ -z "$trip" ]; then
    report fail "swapped edge: no active_release_v or staircase at tt"
elif python3 -c "import sys; sys.exit(abs($trip - $release) * 1000 <= $tolerance_mv)"; then
    report pass "swapped edge caught: active_release_v $release V, staircase $trip V, more than $tolerance_mv mV apart"
else
    report fail "swapped edge not caught: active_release_v $release V, staircase $trip V"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
