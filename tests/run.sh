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
# Each suite prints 'N passed, N failed' as its last line; a suite that
# prints no such line counts as broken, whatever its exit code.
run_suite() {
    local name=$1 log=build/tests/$1.log counts status
    shift
    echo "== $name"
    "$@" > "$log" 2>&1
    status=$?
    grep -E '^(PASS|FAIL|==|  )|passed, .* failed|^---- .* FAILED' "$log"
    counts=$(tail -n 1 "$log")
    if [[ $counts =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        passed=$((passed + BASH_REMATCH[1]))
        failed=$((failed + BASH_REMATCH[2]))
        [ "$status" -eq 0 ] || [ "${BASH_REMATCH[2]}" -gt 0 ] || broken+=("$name exited $status")
    else
        broken+=("$name printed no count")
        tail -n 20 "$log"
    fi
}

run_suite library magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" tests/lib/run.tcl
run_suite efficiency bash tests/test_efficiency.sh
run_suite switching bash tests/test_switching.sh
run_suite guard_ring bash tests/test_guard_ring.sh
run_suite powerup bash tests/test_powerup.sh
run_suite leakage bash tests/test_leakage.sh
run_suite idle bash tests/test_idle.sh
run_suite spacing bash tests/test_spacing.sh
run_suite deadtime bash tests/test_deadtime.sh
run_suite detector bash tests/test_detector.sh
run_suite brownout bash tests/test_brownout.sh
run_suite offset bash tests/test_offset.sh
run_suite comparator_long bash tests/test_comparator_long.sh
run_suite shifter_long bash tests/test_shifter_long.sh
run_suite stim_ctrl bash tests/test_stim_ctrl.sh
run_suite loop bash tests/test_loop.sh
run_suite cycles bash tests/test_cycles.sh

# SUMMARY
for line in "${broken[@]}"; do
    echo "broken: $line"
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ ${#broken[@]} -eq 0 ]
