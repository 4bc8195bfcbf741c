#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
mkdir -p build/tests
passed=0
failed=0
broken=()

# SUITES
# The suites are independent, each with its own folder under build/tests, so
# they run side by side and are reported in this order once all have ended.
# Each prints 'N passed, N failed' as its last line; a suite that prints no
# such line counts as broken, whatever its exit code.
suites=()
start_suite() {
    local name=$1
    shift
    suites+=("$name")
    rm -f "build/tests/$name.status"
    ( "$@" > "build/tests/$name.log" 2>&1; echo $? > "build/tests/$name.status" ) &
}

collect_suite() {
    local name=$1 log=build/tests/$1.log counts status
    status=$(cat "build/tests/$name.status" 2>/dev/null) || status=missing
    echo "== $name"
    grep -E '^(PASS|FAIL|==|  )|passed, .* failed|^---- .* FAILED' "$log"
    counts=$(tail -n 1 "$log")
    if [[ $counts =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        passed=$((passed + BASH_REMATCH[1]))
        failed=$((failed + BASH_REMATCH[2]))
        [ "$status" = 0 ] || [ "${BASH_REMATCH[2]}" -gt 0 ] || broken+=("$name exited $status")
    else
        broken+=("$name printed no count")
        tail -n 20 "$log"
    fi
}

start_suite library magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" tests/lib/run.tcl
start_suite efficiency bash tests/test_efficiency.sh
start_suite switching bash tests/test_switching.sh
start_suite guard_ring bash tests/test_guard_ring.sh
start_suite powerup bash tests/test_powerup.sh
start_suite leakage bash tests/test_leakage.sh
start_suite idle bash tests/test_idle.sh
start_suite spacing bash tests/test_spacing.sh
start_suite pictures bash tests/test_pictures.sh
start_suite deadtime bash tests/test_deadtime.sh
start_suite detector bash tests/test_detector.sh
start_suite brownout bash tests/test_brownout.sh
start_suite offset bash tests/test_offset.sh
start_suite comparator_long bash tests/test_comparator_long.sh
start_suite shifter_long bash tests/test_shifter_long.sh
start_suite stim_ctrl bash tests/test_stim_ctrl.sh
start_suite loop bash tests/test_loop.sh
start_suite cycles bash tests/test_cycles.sh
start_suite calibration bash tests/test_calibration.sh
wait
for name in "${suites[@]}"; do
    collect_suite "$name"
done

# SUMMARY
for line in "${broken[@]}"; do
    echo "broken: $line"
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ ${#broken[@]} -eq 0 ]
