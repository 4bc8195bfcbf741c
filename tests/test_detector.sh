#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/detector.sp
standin=$root/tests/cases/detector_switch.spice
work=$root/build/tests/detector
names="absent_na present_na release_v renew_v"
source "$root/tests/bench_common.sh"

# HAND VALUES
# With VDDL absent VDDH feeds the base resistor alone. With VDDL present the
# switch grounds HOLD, so VDDH also feeds the pull-up, and VDDL its resistor.
# The thresholds are the switch's. HOLD lags the 2 mV/us ramp down by its
# pull-up's RC, up to 10 mV with 1 GOhm and the bench's 5 fF.
# check CASE VDD VDDL RELEASE RENEW BASE PULL [LINE ...]
check() {
    local name=$1 vdd=$2 vddl=$3 release=$4 renew=$5 base=$6 pull=$7 figures
    shift 7
    figures=$(simulate "$name" "$deck" "$standin" ".param vdd=$vdd vddl=$vddl" \
        ".param release=$release renew=$renew base_ohms=$base pull_ohms=$pull vddl_ohms=1g" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vdd" "$vddl" "$release" "$renew" "$base" "$pull" $figures <<'PY'
import sys
vdd, vddl, release, renew, base, pull, *got = map(float, sys.argv[1:])
currents = [vdd / base * 1e9, (vdd / base + vdd / pull + vddl / 1e9) * 1e9]
print("  hand:", *currents, release, renew)
sys.exit(len(got) != 4
         or any(abs(g - w) > 0.005 * w for g, w in zip(got[:2], currents))
         or any(abs(g - w) > 0.010 for g, w in zip(got[2:], [release, renew])))
PY
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known 5 1.8 1.1 0.4 100e6 50e6


# Each figure just inside and just past its row: currents 100 nA, release 0.8 to 1.4 V.
expect_pass absent_under 5 1.8 1.1 0.4 50.25e6 1e9
expect_pass absent_over 5 1.8 1.1 0.4 49.75e6 1e9
expect_pass present_under 5 1.8 1.1 0.4 1e9 52.97e6
expect_pass present_over 5 1.8 1.1 0.4 1e9 52.43e6
expect_pass release_under 5 1.8 1.395 0.4 100e6 50e6
expect_pass release_over 5 1.8 1.405 0.4 100e6 50e6
expect_pass release_low 5 1.8 0.805 0.4 100e6 50e6
expect_pass release_below 5 1.8 0.795 0.4 100e6 50e6

# The present current is taken at the corner's VDDL.
expect_pass low_vddl 4.5 1.62 1.1 0.4 100e6 50e6

# A detector that never releases, or one whose HOLD is not high without VDDL, voids the run.
expect_fail never_released 5 1.8 2.5 0.4 100e6 50e6
expect_fail inverted 5 1.8 1.1 0.4 100e6 50e6 ".param release=-1.1 renew=-1.2"

# BENCH MUTANTS
# Rising and falling thresholds differ, so a swapped pair must miss.
sed -e 's/^  let release_v = \$release/  let release_v = $renew/' -e 's/^  let renew_v = \$renew/  let renew_v = $release/' "$deck" > "$work/swapped.sp"
deck=$work/swapped.sp expect_fail swapped_thresholds 5 1.8 1.1 0.4 100e6 50e6

# HOLD rises again on the way down, so a falling edge after the peak is none.
sed 's/renew_time when v(hold)=\$&half_vdd rise=1/renew_time when v(hold)=$\&half_vdd fall=1/' "$deck" > "$work/wrong_edge.sp"
deck=$work/wrong_edge.sp expect_fail wrong_edge 5 1.8 1.1 0.4 100e6 50e6

sed 's/^let present = -i(vddh) - i(vddl)/let present = -i(vddh)/' "$deck" > "$work/no_vddl.sp"
deck=$work/no_vddl.sp expect_fail present_without_vddl 5 1.8 1.1 0.4 100e6 1e9 ".param vddl_ohms=10meg"

standin=$work/absent/detector_switch.spice expect_fail missing_standin 5 1.8 1.1 0.4 100e6 50e6

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck 5 1.8 1.1 0.4 100e6 50e6

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
