#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/long/comparator.sp
standin=$root/tests/cases/comparator_operating.spice
work=$root/build/tests/comparator_long
names="disabled_na enabled_ua gain changes decision_low decision_high run_seconds
    fine_threshold_mv fine_low_mv fine_high_mv fine_changes fine_seconds"
source "$root/tests/bench_common.sh"

# HAND VALUES
# Disabled, VDDH and VDDL each feed their own resistor, 100 MOhm and 20 MOhm,
# so the two supplies draw different currents. Enabled, VDDH also feeds the
# switched 13 uA. The gain is the stand-in's own, and the decision changes
# once at offset and again at ceiling if that lies inside the sweep. The
# fine sweep is centred within half a search step (1000/4096 mV) of the
# threshold, or on the search's limit, and spans 0.5 mV either side. Its
# ends are printed from the trials, which ngspice rounds to six digits.
# check CASE VDD VDDL GAIN OFFSET CEILING CHANGES LOW HIGH THRESHOLD_MV FINE_CHANGES [LINE ...]
check() {
    local name=$1 vdd=$2 vddl=$3 gain=$4 offset=$5 ceiling=$6 changes=$7 low=$8 high=$9
    local threshold=${10} fine=${11} figures
    shift 11
    figures=$(simulate "$name" "$deck" "$standin" ".param vdd=$vdd vddl=$vddl" \
        ".param gain=$gain offset=$offset ceiling=$ceiling enabled_current=13u high_ohms=100meg low_ohms=20meg" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vdd" "$vddl" "$gain" "$changes" "$low" "$high" "$threshold" "$fine" $figures <<'PY'
import sys
vdd, vddl, gain, changes, low, high, threshold, fine, *got = map(float, sys.argv[1:])
want = [(vdd / 100e6 + vddl / 20e6) * 1e9, (13e-6 + vdd / 100e6) * 1e6, gain]
print("  hand:", *want, int(changes), int(low), int(high), threshold, int(fine))
sys.exit(len(got) != 12
         or any(abs(g - w) > 0.005 * abs(w) for g, w in zip(got[:2], want[:2]))
         or abs(got[2] - gain) > 0.01 * abs(gain)
         or got[3:6] != [changes, low, high]
         or got[6] <= 0
         or abs(got[7] - threshold) > 0.2442
         or abs(got[8] - (got[7] - 0.5)) > 0.001
         or abs(got[9] - (got[7] + 0.5)) > 0.001
         or got[10] != fine
         or got[11] <= 0)
PY
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known 5 1.8 100 0 10 1 0 1 0 1
expect_pass low_supply 4.5 1.62 100 0 10 1 0 1 0 1
expect_pass inverted_gain 5 1.8 -100 0 10 1 0 1 0 1
expect_pass inverted_gain_low 4.5 1.62 -100 0 10 1 0 1 0 1
expect_pass odd_gain_low 4.5 1.62 37.7 -0.03 10 1 0 1 -30 1

# A decision that turns back inside the sweep would fool the offset search,
# which then climbs to its limit, where the fine sweep sees no change.
expect_pass window 5 1.8 100 0 0.3 2 0 0 1000 0
expect_pass window_low 4.5 1.62 100 0 0.3 2 0 0 1000 0
expect_pass never_decided 5 1.8 100 1.5 10 0 0 0 1000 0

# A window between the old sweep's points at 0.2 and 0.5 V, and an output
# that says 1 below its threshold, are both seen.
expect_pass narrow_window 5 1.8 100 0.25 0.45 2 0 0 1000 0
expect_pass inverted_decision 5 1.8 100 -10 0 1 1 0 1000 0

# FINE SWEEP
# A band of 0 just above the threshold holds the fine sweep's points at
# 1.152 mV, or at 1.152 and 1.172 mV, and adds two changes that the coarse
# sweep misses. A band at 50 mV is the other way round.
expect_pass fine_once 5 1.8 100 1.7m 10 1 0 1 1.7 1
expect_pass fine_band 5 1.8 100 0.7m 10 1 0 1 0.7 3 ".param band_low=1.14m band_high=1.16m"
expect_pass fine_band_wide_low 4.5 1.62 100 0.7m 10 1 0 1 0.7 3 ".param band_low=1.14m band_high=1.18m"
expect_pass coarse_band 5 1.8 100 0.7m 10 3 0 1 0.7 1 ".param band_low=40m band_high=60m"

# An output at VDDL/2 is neither answer, so the run must stop.
sed 's/^BDECIDE DECIDED VSS V = .*/BDECIDE DECIDED VSS V = v(VDDL, VSS) \/ 2/' "$standin" > "$work/undecided.spice"
standin=$work/undecided.spice expect_fail undecided 5 1.8 100 0 10 1 0 1 0 1

# BENCH MUTANTS
# Each copy makes one mistake that must not pass.
sed 's/^let disabled = -1e9 \* (disabled_high + disabled_low)$/let disabled = -1e9 * disabled_high/' "$deck" > "$work/no_vddl.sp"
deck=$work/no_vddl.sp expect_fail disabled_without_vddl 5 1.8 100 0 10 1 0 1 0 1

sed 's|^let gain = (\$difference_high - \$difference_low) / 2m$|let gain = ($difference_high - $difference_low) / 1m|' "$deck" > "$work/half_step.sp"
deck=$work/half_step.sp expect_fail gain_over_1m 5 1.8 100 0 10 1 0 1 0 1

sed 's/^  let value = \$threshold + (\$index - 25) \* 20u$/  let value = $threshold + ($index - 25) * 200u/' "$deck" > "$work/coarse_fine.sp"
deck=$work/coarse_fine.sp expect_fail fine_step_0.2mv 5 1.8 100 0.7m 10 1 0 1 0.7 3 ".param band_low=1.14m band_high=1.16m"

sed 's/^  let value = \$threshold + (\$index - 25) \* 20u$/  let value = ($index - 25) * 20u/' "$deck" > "$work/zero_centred.sp"
deck=$work/zero_centred.sp expect_fail fine_centred_on_zero 5 1.8 100 0.7m 10 1 0 1 0.7 3 ".param band_low=1.14m band_high=1.16m"

standin=$work/absent/comparator_operating.spice expect_fail missing_standin 5 1.8 100 0 10 1 0 1 0 1

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck 5 1.8 100 0 10 1 0 1 0 1

# Cut off inside the fine sweep, so that every other figure is printed.
sed '/^repeat 51$/q' "$deck" > "$work/garbled_fine.sp"
deck=$work/garbled_fine.sp expect_fail garbled_fine_sweep 5 1.8 100 0.7m 10 1 0 1 0.7 3 ".param band_low=1.14m band_high=1.16m"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
