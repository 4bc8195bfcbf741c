#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/long/deadtime.sp
standin=$root/tests/cases/channel_excursions.spice
work=$root/build/tests/deadtime
source "$root/tests/bench_common.sh"

names="phase1_lowest_mv phase1_highest_mv phase1_junction_pc gap_lowest_mv gap_junction_pc lowest_mv highest_mv junction_pc"

# Three phase-1 periods and four of phase 2 keep a run short, and a missed or
# extra pulse moves the charge a period by far more than the tolerance.
short=".param phase1=3 phase2=4"

# HAND VALUES
# Phase 1 gives -660 mV, VDDH + 500 mV and 1 mA for 50 ns a period (50 pC), and
# the gap -900 mV and 1 mA for 1 us (1000 pC), in every case. In phase 2 the
# lowest and the highest are the larger excursion of either electrode, and a
# period carries 2 mA for 50 ns, 10 uA for the 4 us off-time and 1 mA for 50 ns,
# so 190 pC. E0's NMOS junction leaks 10 uA in reverse, which must not count.
# check CASE SOURCE LOWEST HIGHEST JUNCTION [LINE ...] passes when the voltages lie
# within 2 mV and the charges within 2%. SOURCE is a stand-in channel, or @CASE
# to judge the figures of an earlier case again.
check() {
    local name=$1 source=$2 lowest=$3 highest=$4 junction=$5 figures
    shift 5
    if [[ $source == @* ]]; then
        figures=$(cat "$work/${source#@}/figures") || return 1
    else
        figures=$(simulate "$name" "$deck" "$source" "$@") || return 1
        echo "$figures" > "$work/$name/figures"
    fi
    echo "  $name:" $figures
    python3 - "$lowest" "$highest" "$junction" $figures <<'PY'
import sys
lowest, highest, junction, *got = map(float, sys.argv[1:])
want = [(-660, 2), (500, 2), (50, 1), (-900, 2), (1000, 20),
        (lowest, 2), (highest, 2), (junction, 0.02 * abs(junction))]
sys.exit(len(got) != 8 or any(abs(g - w) > t for g, (w, t) in zip(got, want)))
PY
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known "$standin" -410 300 190 "$short"
expect_pass defaults "$standin" -410 300 190

# The highest is read from VDDH as the corner sets it.
expect_pass vddh_5v5 "$standin" -410 300 190 "$short" ".param vdd=5.5"

# The bench must pick the lowest and the highest of the two electrodes
# independently, whichever electrode has them.
expect_pass e0_both "$standin" -550 450 190 "$short" ".param e0_low=0.55 e0_high=0.45"
expect_pass e0_lower_e1_higher "$standin" -550 300 190 "$short" ".param e0_low=0.55"

# Just inside and just past each tolerance: 1.5 and 2.5 mV on the excursions,
# and 2 mA raised by 2.85 and 4.75 pC over 50 ns, 1.5% and 2.5% of 190 pC.
expect_pass near_lowest "$standin" -410 300 190 "$short" ".param e1_low=0.4115"
expect_fail past_lowest "$standin" -410 300 190 "$short" ".param e1_low=0.4125"
expect_pass near_highest "$standin" -410 300 190 "$short" ".param e1_high=0.3015"
expect_fail past_highest "$standin" -410 300 190 "$short" ".param e1_high=0.3025"
expect_pass near_junction "$standin" -410 300 190 "$short" ".param dead_current=2.057m"
expect_fail past_junction "$standin" -410 300 190 "$short" ".param dead_current=2.095m"

# Doubled and negated figures must miss.
expect_fail double_lowest @known -820 300 190
expect_fail double_highest @known -410 600 190
expect_fail double_junction @known -410 300 380
expect_fail negated_lowest @known 410 300 190
expect_fail negated_highest @known -410 -300 190
expect_fail negated_junction @known -410 300 -190

# A phase-2 window from the first falling edge misses the first rising edge's
# 50 pC, and one that ends at the last falling edge misses that edge's 140 pC.
expect_fail from_first_fall @known -410 300 177.5
expect_fail to_last_fall @known -410 300 155

# The gap's excursion and charge moved into the first phase-2 off-time.
expect_fail gap_in_phase2 "$standin" -410 300 190 "$short" ".param gap_delay=7u"

expect_fail missing_standin "$work/absent/channel_excursions.spice" -410 300 190 "$short"

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck "$standin" -410 300 190 "$short"

# STEP CHECK
# Run once outside CI with --step: the schematic at ff_hot, tstep 100 ns against
# 10 ns. No row binds these figures, so the step may move no voltage by more
# than 10 mV and no charge by more than 5% (or 0.1 pC).
if [ "${1:-}" = --step ]; then
    corner=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff"
    setting=(".temp 125" ".param vdd=5.5 vddl=1.98")
    coarse=$(simulate step_100n "$deck" "$root/cells/sustim_channel.spice" "$corner" "${setting[@]}") || coarse=
    fine=$(simulate step_10n "$deck" "$root/cells/sustim_channel.spice" "$corner" "${setting[@]}" ".param tstep=10n") || fine=
    if [ -n "$coarse" ] && [ -n "$fine" ] && python3 - $names $coarse $fine <<'PY'
import sys
names = sys.argv[1:9]
coarse = list(map(float, sys.argv[9:17]))
fine = list(map(float, sys.argv[17:25]))
misses = 0
for name, c, f in zip(names, coarse, fine):
    if name.endswith("_mv"):
        miss = abs(c - f) > 10
    else:
        miss = abs(c - f) > max(0.05 * abs(f), 0.1)
    misses += miss
    print(f"  step: {name} {c:.4g} at 100 ns, {f:.4g} at 10 ns, moved {c - f:+.3g}")
sys.exit(len(fine) != 8 or misses > 0)
PY
    then
        report pass step
    else
        report fail step
    fi
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
