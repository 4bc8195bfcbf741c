#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/detector.sp
standin=$root/tests/cases/detector_switch.spice
work=$root/build/tests/detector
names="absent_na present_na release_v renew_v active_ua assert_v active_release_v assert_sag_v
assert_fast_v start_absent_ua start_present_ua start_ua recover_us run_seconds"
source "$root/tests/bench_common.sh"

defaults="vdd=5 vddl=1.8 release=1.1 renew=0.4 active_release=1.3 assert=1.2 recover_delay=5e-6
active_amps=5e-6 start_absent_amps=5e-6 start_present_amps=5e-6 base_ohms=100e6 pull_ohms=50e6 vddl_ohms=1e9"

# HAND VALUES
# With VDDL absent VDDH feeds the base resistor alone. With VDDL present the
# switch grounds HOLD, so VDDH also feeds the pull-up, and VDDL its
# resistor. While WAKE is high VDDH also feeds the active or a start-up
# current, and WAKE's 10 GOhm. HOLD rises through its pull-up and the
# bench's 5 fF, so on each fall it lags by 0.69 RC, which the slope turns
# into volts, down to the 0.3 V where the falls stop. On each rise in
# active mode HOLD falls recover_delay after VDDL passes active_release, and
# the recovery counts from the start of VDDL's 1 us rise from 0.7 V.
# check CASE [NAME=VALUE ...] [LINE ...] runs the bench on the stand-in
# with the defaults above changed, and passes when every figure lies within
# 0.1% (currents), 2 mV or 0.15 us of its hand value and on the same side of
# its row's limits
check() {
    local name=$1 argument values figures
    local -A value
    local -a lines=()
    shift
    for argument in $defaults; do
        value[${argument%%=*}]=${argument#*=}
    done
    for argument; do
        case $argument in
            .*) lines+=("$argument") ;;
            *=*) value[${argument%%=*}]=${argument#*=} ;;
            *) echo "bad argument $argument to $name"; exit 2 ;;
        esac
    done
    values=$(for argument in "${!value[@]}"; do echo -n " $argument=${value[$argument]}"; done)
    figures=$(simulate "$name" "$deck" "$standin" ".param$values" "${lines[@]}") || return 1
    echo "  $name:" $figures
    python3 - "$values" $figures <<'PY'
import math, sys
p = {k: float(v) for k, v in (a.split("=") for a in sys.argv[1].split())}
got = list(map(float, sys.argv[2:]))
lag = math.log(2) * (p["pull_ohms"] * 5e-15 + 1e-9)
present = p["vdd"] / p["base_ohms"] + p["vdd"] / p["pull_ohms"] + p["vddl"] / p["vddl_ohms"]
awake = present + p["vdd"] / 10e9
rise = (p["active_release"] - 0.7) / (p["vddl"] - 0.7) * 1e-6
start = [1e6 * (awake + p["start_absent_amps"]), 1e6 * (awake + p["start_present_amps"])]
want = [1e9 * p["vdd"] / p["base_ohms"], 1e9 * present,
        p["release"], p["renew"] - 2e3 * lag,
        1e6 * (awake + p["active_amps"]),
        p["assert"] - 2e3 * lag, p["active_release"] + 2e3 * p["recover_delay"],
        max(0.3, p["assert"] - 90e3 * lag), max(0.3, p["assert"] - 920e3 * lag),
        *start, min(start),
        1e6 * (rise + p["recover_delay"])]
kinds = "aavvavvvvaaat"
limits = [(None, 100), (None, 100), (0.8, 1.4), (None, None), (None, 25),
          (None, None), (None, None), (None, None), (None, None),
          (None, None), (None, None), (0.5, None), (None, 50)]
print("  hand:", *(f"{w:.6g}" for w in want))
tolerance = {"a": lambda w: 1e-3 * w, "v": lambda w: 2e-3, "t": lambda w: 0.15}
def side(x, low, high):
    return (low is not None and x < low, high is not None and x > high)
sys.exit(len(got) != len(want) + 1 or got[-1] < 0
         or any(abs(g - w) > tolerance[k](w) or side(g, *l) != side(w, *l)
                for g, w, k, l in zip(got, want, kinds, limits)))
PY
}

# expect_void CASE MESSAGE [NAME=VALUE ...] [LINE ...] passes when the run
# fails with MESSAGE in its log.
expect_void() {
    local name=$1 message=$2
    shift 2
    if check "$name" "$@"; then
        report fail "$name"
    elif grep -qiE "$message" "$work/$name/run.log"; then
        report pass "$name"
    else
        echo "  no '$message' in the log"
        report fail "$name"
    fi
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known

# The currents and the recovery follow the corner's supplies.
expect_pass low_corner vdd=4.5 vddl=1.62

# Each figure with a row just inside and just past it: absent and present
# currents 100 nA, release 0.8 to 1.4 V, active current 25 uA, start-up
# current 0.5 uA, recovery 50 us.
expect_pass absent_under base_ohms=50.25e6 pull_ohms=1e9
expect_pass absent_over base_ohms=49.75e6 pull_ohms=1e9
expect_pass present_under base_ohms=1e9 pull_ohms=52.97e6
expect_pass present_over base_ohms=1e9 pull_ohms=52.43e6
expect_pass release_under release=1.395
expect_pass release_over release=1.405
expect_pass release_low release=0.805
expect_pass release_below release=0.795
expect_pass active_under active_amps=24.75e-6
expect_pass active_over active_amps=24.95e-6
expect_pass recover_under recover_delay=49.3e-6
expect_pass recover_over recover_delay=49.6e-6

# start_ua is the smaller of the two start-up currents, in either order.
expect_pass start_absent_above start_absent_amps=0.355e-6 start_present_amps=3e-6
expect_pass start_absent_below start_absent_amps=0.345e-6 start_present_amps=3e-6
expect_pass start_present_above start_absent_amps=3e-6 start_present_amps=0.355e-6
expect_pass start_present_below start_absent_amps=3e-6 start_present_amps=0.345e-6

# HOLD that falls while VDDL is still rising.
expect_pass recover_early recover_delay=0.2e-6

# A missing edge, HOLD the wrong way round or a held start-up voids the run.
expect_void never_released "release_time.*failed" release=2.5
expect_void inverted "HOLD is not high with VDDL absent" ".param release=-1.1 renew=-1.2"
expect_void never_asserted "assert_time.*failed" assert=0.1
expect_void no_hold_in_dip "dip_time.*failed" assert=0.6
expect_void released_in_dip "HOLD falls in the dip" active_release=0.65
expect_void held_after_start "HOLD is not low once the PWM" ".param held_after_start=1"

# BENCH MUTANTS
# Rising and falling thresholds differ, so a swapped pair must miss.
sed -e 's/^let release_v = \$release/let release_v = $renew/' -e 's/^let renew_v = \$renew/let renew_v = $release/' "$deck" > "$work/swapped.sp"
deck=$work/swapped.sp expect_fail swapped_thresholds

sed -e 's/^let assert_v = \$assert$/let assert_v = $active_release/' -e 's/^let active_release_v = \$active_release/let active_release_v = $assert/' "$deck" > "$work/swapped_active.sp"
deck=$work/swapped_active.sp expect_fail swapped_active_thresholds

# HOLD rises again on the way down, so a falling edge after the peak is none.
sed 's/renew_time when v(hold)=\$&half_vdd rise=1/renew_time when v(hold)=$\&half_vdd fall=1/' "$deck" > "$work/wrong_edge.sp"
deck=$work/wrong_edge.sp expect_fail wrong_edge

# A falling edge in the active sweep is the release.
sed 's/assert_time when v(hold)=\$&half_vdd rise=1 from=\$&sweep_from/assert_time when v(hold)=$\&half_vdd fall=1 from=$\&sweep_from/' "$deck" > "$work/assert_wrong_edge.sp"
deck=$work/assert_wrong_edge.sp expect_fail assert_wrong_edge

# Wake pulses from the start put the idle thresholds in active mode.
sed 's/^VOFF OFF 0 1$/VOFF OFF 0 PULSE(1 0 5u 10n 10n 1u 5u)/' "$deck" > "$work/pulses_in_idle.sp"
deck=$work/pulses_in_idle.sp expect_fail pulses_in_idle

sed '/^\* IDLE CURRENT/,/^\* IDLE THRESHOLDS/s/^let drawn = -i(vddh) - i(vddl)/let drawn = -i(vddh)/' "$deck" > "$work/no_vddl.sp"
deck=$work/no_vddl.sp expect_fail present_without_vddl base_ohms=100e6 pull_ohms=1e9 vddl_ohms=10e6

sed "/^\* The wake device's charge/,/^\* ACTIVE THRESHOLDS/s/^let drawn = -i(vddh) - i(vddl)/let drawn = -i(vddh)/" "$deck" > "$work/active_no_vddl.sp"
deck=$work/active_no_vddl.sp expect_fail active_without_vddl vddl_ohms=10e6

# The fast fall at the sag's slope lags HOLD as little as the sag does.
sed -e 's/\$&fast_bottom/$\&sag_bottom/' -e 's/\$&fast_stop/$\&sag_stop/' "$deck" > "$work/fast_as_sag.sp"
deck=$work/fast_as_sag.sp expect_fail fast_at_sag_slope

sed 's/^let start_ua = (start_absent_ua + start_present_ua - abs/let start_ua = (start_absent_ua + start_present_ua + abs/' "$deck" > "$work/start_greater.sp"
deck=$work/start_greater.sp expect_fail start_greater start_absent_amps=1e-6 start_present_amps=2e-6
deck=$work/start_greater.sp expect_fail start_greater_reversed start_absent_amps=2e-6 start_present_amps=1e-6

# The recovery counted from the end of VDDL's rise reads 1 us short, and one
# counted from the start of the sag 21 us long.
sed 's/^let recover_us = 1e6 \* (\$recover_time - \$&dip_end)/let recover_us = 1e6 * ($recover_time - $\&dip_back)/' "$deck" > "$work/recover_from_back.sp"
deck=$work/recover_from_back.sp expect_fail recover_from_back
sed 's/^let recover_us = 1e6 \* (\$recover_time - \$&dip_end)/let recover_us = 1e6 * ($recover_time - $\&drop_from)/' "$deck" > "$work/recover_from_sag.sp"
deck=$work/recover_from_sag.sp expect_fail recover_from_sag

standin=$work/absent/detector_switch.spice expect_fail missing_standin

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
