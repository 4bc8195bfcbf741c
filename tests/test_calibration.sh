#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/calibration.sp
standin=$root/tests/cases/stimulator_ideal.spice
hand=$root/tests/loop_hand.py
forced=$root/tests/calibration_forced.py
library=$root/build/model/stim_ctrl.so
work=$root/build/tests/calibration
source "$root/tests/bench_common.sh"

rm -rf "$work"
mkdir -p "$work"

# calibrate NAME [LINE ...] runs the bench on the ideal stimulator with LINE
# added before .end
calibrate() {
    local name=$1
    shift
    rm -rf "${work:?}/$name"
    run_cosim "$work/$name" "${source:-$deck}" ".include ${cells:-$standin}" "$@"
}

# JUDGE
# judge DECK_LOG EXPECTED_LOG. Every cycle's signed V_rest must lie within
# 1 mV of the expected one and its N2 must equal it, and so must n2_final
# and vrest_mv. Twelve cycles and both figures must be there.
judge() {
    python3 - "$root/tests" "$@" 2>&1 <<'PY'
import sys

sys.path.insert(0, sys.argv.pop(1))
from cycle_log import read

deck, deck_figures = read(sys.argv[1])
expected, expected_figures = read(sys.argv[2])
print("  V_rest mV:", " ".join(f"{deck[cycle][0]:.2f}" for cycle in range(1, 13)),
      "vrest_mv", f"{deck_figures['vrest_mv']:.3f}", "expected", f"{expected_figures['vrest_mv']:.3f}")
misses = [cycle for cycle in range(1, 13)
          if abs(deck[cycle][0] - expected[cycle][0]) > 1.0 or deck[cycle][1] != expected[cycle][1]]
if misses:
    print("  cycles off:", misses)
sys.exit(bool(misses) or deck_figures["n2_final"] != expected_figures["n2_final"]
         or abs(deck_figures["vrest_mv"] - expected_figures["vrest_mv"]) > 1.0)
PY
}

# HAND COMPARISON
# The loop closed around the ideal stimulator at load 1 against the exact
# exponentials, whose residuals alternate in sign from cycle 5 on. The
# stand-in's switches change state between time points, so it runs at the
# 100 ns step of the loop test.
check_hand() {
    local name=$1
    python3 "$hand" > "$work/$name.hand" || return 1
    calibrate "$name" ".param tstep=100n" || return 1
    judge "$work/$name/run.log" "$work/$name.hand"
}

expect_hand() {
    if check_hand "$@"; then report pass "$1"; else report fail "$1"; fi
}

expect_hand hand_load1

# The stand-in's comparator with its sign flipped stands in for the
# flipped-sign fault: N2 runs to 63 and V_rest passes 450 mV.
check_flipped() {
    local folder=$work/$1 figures
    sed 's/params: sign=1$/params: sign=-1/' "$standin" > "$work/flipped.spice"
    cmp -s "$standin" "$work/flipped.spice" && return 1
    cells=$work/flipped.spice calibrate "$1" ".param tstep=100n" || return 1
    figures=$(figure "$folder" vrest_mv; figure "$folder" n2_final) || return 1
    echo "  vrest_mv and n2_final:" $figures
    python3 -c 'import sys; vrest, n2 = map(float, sys.argv[1:]); sys.exit(vrest <= 450 or n2 != 63)' $figures
}

if check_flipped flipped_sign; then report pass flipped_sign; else report fail flipped_sign; fi

# FORCED RESIDUALS
# A source across Cdl sets V_rest of each cycle and steps away from zero
# 50 ns before the strobe, so a read at the strobe edge is off by 40 mV.
# check NAME VALUES [LINE ...] judges the bench against the values.
check() {
    local name=$1 values=$2
    shift 2
    python3 "$forced" --pwl "$work/$name.pwl" -- "$values" > "$work/$name.expected" || return 1
    calibrate "$name" "$(cat "$work/$name.pwl")" "$@" || return 1
    judge "$work/$name/run.log" "$work/$name.expected"
}

small=10,-10,10,-10,10,-10,10,-10,10,-10,10,-10
expect_pass positive 30,30,30,30,30,30,30,30,30,30,30,30
expect_pass negative -30,-30,-30,-30,-30,-30,-30,-30,-30,-30,-30,-30
expect_pass cycle11_76 10,-10,10,-10,10,-10,10,-10,10,-10,76,-10
expect_pass cycle8_76 10,-10,10,-10,10,-10,10,76,10,-10,10,-10
expect_pass cycle12_76 10,-10,10,-10,10,-10,10,-10,10,-10,10,76
expect_pass cycle11_minus_76 10,-10,10,-10,10,-10,10,-10,10,-10,-76,-10
expect_pass cycle7_90_left_out 10,-10,10,-10,10,-10,90,-10,10,-10,10,-10
expect_pass larger_first 10,-10,10,-10,10,-10,10,-10,-70,60,10,-10
expect_pass larger_second 10,-10,10,-10,10,-10,10,-10,60,-70,10,-10

# The judge against expectations moved just inside and just past 1 mV.
shift_cycle() {
    local name=$1 cycle=$2 offset=$3
    awk -v cycle="$cycle" -v offset="$offset" \
        '$1 == "cycle" && $2 == cycle { $4 = $4 + offset } 1' "$work/cycle11_76.expected" > "$work/$name.expected"
    judge "$work/cycle11_76/run.log" "$work/$name.expected"
}
if shift_cycle judge_inside 11 0.9; then report pass judge_inside; else report fail judge_inside; fi
if shift_cycle judge_past 11 1.1; then report fail judge_past; else report pass judge_past; fi
if shift_cycle judge_sign 11 -152; then report fail judge_sign; else report pass judge_sign; fi

# PLANTED BENCH BUGS
# Deliberate test bugs, each applied with sed to a copy of the bench: the
# read at the strobe edge, Vcdl with its sign swapped, and cycles 7 to 11
# judged in place of 8 to 12. Each must fail the forced cases.
plant() {
    local name=$1 program=$2
    sed -e "$program" "$deck" > "$work/$name.sp"
    cmp -s "$deck" "$work/$name.sp" && { echo "  $name changed nothing"; return 1; }
    echo "$work/$name.sp"
}
# expect_planted NAME PROGRAM VALUES runs the forced case on the copy.
expect_planted() {
    local mutant
    if ! mutant=$(plant "$1" "$2"); then
        report fail "planted_$1"
        return
    fi
    source=$mutant expect_fail "planted_$1" "$3"
}
expect_planted read_at_edge 's/read_time = strobe_rise - 100n/read_time = strobe_rise/' \
    10,-10,10,-10,10,-10,10,-10,10,-10,76,-10
expect_planted sign_swapped 's/vcdl = v(tissue) - v(e1)/vcdl = v(e1) - v(tissue)/' \
    30,30,30,30,30,30,30,30,30,30,30,30
expect_planted cycles_7_to_11 's/if k >= 8 & abs/if k >= 7 \& k <= 11 \& abs/' \
    10,-10,10,-10,10,-10,90,-10,10,-10,10,-76

# VOID RUNS
# A missing model or stand-in, a garbled deck, a strobe that never comes and
# fewer than 12 cycles must each void the run.
library=$work/absent/stim_ctrl.so expect_fail missing_model $small
cells=$work/absent/stimulator.spice expect_fail missing_standin $small

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
source=$work/garbled.sp expect_fail garbled_deck $small

sed -e 's/CMP_EN CMP_STROBE\] output_bridge/CMP_EN strobe_unused] output_bridge/' \
    -e 's/^\.ends stim_ctrl/VSTROBE CMP_STROBE 0 0\n&/' "$root/rtl/stim_ctrl.spice" > "$work/no_strobe.spice"
wrapper=$work/no_strobe.spice expect_fail no_strobe $small

expect_fail eleven_cycles $small ".param cycles=11"

echo "$passed passed, $failed failed"
