#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/offset.sp
standin=$root/tests/cases/comparator_standin.spice
work=$root/build/tests/offset
names="offset_mv run_seconds"
source "$root/tests/bench_common.sh"

# HAND VALUES
# The search brackets the stand-in's offset in 12 halvings of -1 V to +1 V
# and prints the middle of the last bracket, so the figure lies within half
# a step (1000/4096 mV) of the offset. Past the range it prints the limit.
# check CASE VDD VDDL OFFSET_MV TOLERANCE_MV [LINE ...]
check() {
    local name=$1 vdd=$2 vddl=$3 offset=$4 tolerance=$5 figures
    shift 5
    figures=$(simulate "$name" "$deck" "$standin" ".param vdd=$vdd vddl=$vddl" \
        ".param offset=${offset}m" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$offset" "$tolerance" $figures <<'PY'
import sys
offset, tolerance, *got = map(float, sys.argv[1:])
want = max(-1000, min(1000, offset))
print("  hand:", want)
sys.exit(len(got) != 2 or abs(got[0] - want) > tolerance or got[0] * want < 0)
PY
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass positive 5 1.8 5 0.5
expect_pass negative 5 1.8 -5 0.5
expect_pass large 5 1.8 300 0.5
expect_pass zero 5 1.8 0 0.5

# Just inside the range, and past it on either side.
expect_pass range_inside 5 1.8 999 0.5
expect_pass range_past_high 5 1.8 1200 0
expect_pass range_past_low 5 1.8 -1200 0

# Odd offsets at the low and high corners, each within half a step.
expect_pass odd_small_low 4.5 1.62 0.3 0.2442
expect_pass odd_negative_low 4.5 1.62 -7.77 0.2442
expect_pass odd_small_high 5.5 1.98 0.3 0.2442
expect_pass odd_negative_high 5.5 1.98 -7.77 0.2442
expect_pass odd_large_high 5.5 1.98 123.456 0.2442

# An output at VDDL/2 is neither answer, so the run must stop.
sed 's/^BDECIDE DECIDED VSS V = .*/BDECIDE DECIDED VSS V = v(VDDL, VSS) \/ 2/' "$standin" > "$work/undecided.spice"
standin=$work/undecided.spice expect_fail undecided 5 1.8 5 0.5

# CDL LEVEL
# One more trial after the search, at a value the search never tries. The
# difference must equal it at the operating point and still at the read.
# check_level CASE TRIAL
check_level() {
    local name=$1 trial=$2 figures
    figures=$(names="op_error_uv read_error_uv" simulate "$name" "$deck" "$standin" \
        ".control" "alterparam trial=$trial" "reset" 'tran $&step $&stop' \
        "let difference = v(e0) - v(e1)" 'meas tran read_difference find difference at=$&read_time' \
        "let op_error_uv = 1e6 * (difference[0] - $trial)" \
        "let read_error_uv = 1e6 * (read_difference - $trial)" \
        "print op_error_uv read_error_uv" ".endc") || return 1
    echo "  $name:" $figures
    python3 -c "import sys; sys.exit(any(abs(float(g)) > 2 for g in sys.argv[1:]) or len(sys.argv) != 3)" $figures
}

expect_level() {
    if check_level "$@"; then report pass "$1"; else report fail "$1"; fi
}

expect_level level_negative -0.3217
expect_level level_positive 0.8123

# BENCH MUTANTS
# Each copy makes one mistake that must not pass.
sed -e 's/set upper = \$&middle/set lower = $\&middle/;t' -e 's/set lower = \$&middle/set upper = $\&middle/' "$deck" > "$work/swapped.sp"
deck=$work/swapped.sp expect_fail swapped_sense 5 1.8 5 0.5

sed 's/read_time={enable+settle+read}/read_time={enable+settle-read}/' "$deck" > "$work/early.sp"
deck=$work/early.sp expect_fail read_before_strobe 5 1.8 5 0.5

# Eleven steps leave a bracket twice as wide, whose middle misses -7.77 mV by 0.45 mV.
sed 's/^repeat 12$/repeat 11/' "$deck" > "$work/eleven.sp"
deck=$work/eleven.sp expect_fail eleven_steps 5 1.8 -7.77 0.2442

sed -e 's/^RS E0 /RS E1 /' -e 's/^CDL TISSUE E1 /CDL TISSUE E0 /' -e 's/^RLOW E1 /RLOW E0 /' "$deck" > "$work/reversed.sp"
deck=$work/reversed.sp expect_fail network_on_e1 5 1.8 5 0.5

standin=$work/absent/comparator_standin.spice expect_fail missing_standin 5 1.8 5 0.5

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck 5 1.8 5 0.5

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
