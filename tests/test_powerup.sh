#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/powerup.sp
standin=$root/tests/cases/channel_powerup.spice
work=$root/build/tests/powerup
names="electrode_nc supply_ua"
source "$root/tests/bench_common.sh"

# HAND VALUES
# The stand-in's E0 takes the pulse current for the pulse time and gives it
# back, so the load passes 2 x current x time. At the end VDDH feeds only the
# stand-in's resistor, so the supply current is VDD / ohms.
# check CASE DECK VDD CURRENT TIME OHMS [LINE ...] passes when both figures lie
# within 0.5% of the hand values and on the same side of their limits (1 nC, 10 uA)
check() {
    local name=$1 source=$2 vdd=$3 current=$4 time=$5 ohms=$6 figures
    shift 6
    figures=$(simulate "$name" "$source" "$standin" ".param vdd=$vdd" \
        ".param pulse_current=$current pulse_time=$time supply_ohms=$ohms" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vdd" "$current" "$time" "$ohms" $figures <<'EOF'
import sys
vdd, current, time, ohms, *got = map(float, sys.argv[1:])
want = [2 * current * time * 1e9, vdd / ohms * 1e6]
limits = [1, 10]
print("  hand:", *want)
sys.exit(len(got) != 2 or any(abs(g - w) > 0.005 * w or (g > l) != (w > l)
                              for g, w, l in zip(got, want, limits)))
EOF
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known "$deck" 5 5e-6 40e-6 1e6

# Both figures just inside and just past their limits.
expect_pass charge_under "$deck" 5 12.25e-6 40e-6 1e6
expect_pass charge_over "$deck" 5 12.75e-6 40e-6 1e6
expect_pass supply_under "$deck" 5 5e-6 40e-6 510.2e3
expect_pass supply_over "$deck" 5 5e-6 40e-6 490.2e3

# The ramp ends at the corner's VDDH, and VDDL stays at 0 whatever the corner's vddl.
expect_pass low_supply "$deck" 4.5 5e-6 40e-6 1e6
expect_pass corner_vddl "$deck" 5 5e-6 40e-6 1e6 ".param vddl=1.98"

# The stand-in returns more current to VDDH than its resistor draws, so the bench must stop.
expect_fail backflow "$deck" 5 5e-6 40e-6 1e6 ".param back_current=10u"

# SWITCH GATES
# drive_v is the largest of the four gate drives after the ramp, so each
# case puts the largest on a different switch and the rest below it.
check_drive() {
    local name=$1 want=$2 folder
    shift 2
    folder=$work/$name
    run_deck "$folder" "$deck" "$standin" ".param vdd=5" "$@" || return 1
    local got
    got=$(figure "$folder" drive_v) || return 1
    echo "  $name: drive_v $got, hand $want"
    python3 -c "import sys; sys.exit(abs($got - $want) > 1e-3)"
}

expect_drive() {
    if check_drive "$@"; then report pass "$1"; else report fail "$1"; fi
}

expect_drive drive_none 0
expect_drive drive_leg0_n 0.61 ".param drive0n=0.61 drive0p=0.2 drive1n=0.3 drive1p=0.59"
expect_drive drive_leg1_p 0.61 ".param drive0n=0.59 drive0p=0.2 drive1n=0.3 drive1p=0.61"
expect_drive drive_leg0_p 0.59 ".param drive0n=0.2 drive0p=0.59 drive1n=0.58 drive1p=0.1"
expect_drive drive_leg1_n 0.59 ".param drive0n=0.2 drive0p=0.58 drive1n=0.59 drive1p=0.1"

# A drive during the ramp alone is not counted.
expect_drive drive_ramp_only 0.1 ".param drive0n=0.1 drive_early=3"

# BENCH MUTANTS
# Each copy makes one mistake that must not pass: the signed current
# integrated, the charge taken over the ramp alone, the supply averaged over
# the whole run, its sign flipped, VDDL following the corner.
sed 's/abs(@rs\[i\])/@rs[i]/' "$deck" > "$work/signed.sp"
expect_fail signed_charge "$work/signed.sp" 5 5e-6 40e-6 1e6

sed 's/integ rs_abs from=0 to=\$&stop/integ rs_abs from=0 to=10u/' "$deck" > "$work/ramp_only.sp"
expect_fail ramp_only_charge "$work/ramp_only.sp" 5 5e-6 40e-6 1e6

sed 's/from=\$&window_start/from=0/' "$deck" > "$work/whole_run.sp"
expect_fail whole_run_supply "$work/whole_run.sp" 5 5e-6 40e-6 1e6

sed 's/^let drawn = -i(vddh)/let drawn = i(vddh)/' "$deck" > "$work/flipped.sp"
expect_fail flipped_supply "$work/flipped.sp" 5 5e-6 40e-6 1e6

sed 's/from=\$&ramp_end to=\$&stop/from=0 to=\$\&stop/' "$deck" > "$work/with_ramp.sp"
if deck=$work/with_ramp.sp check_drive with_ramp 0.1 ".param drive0n=0.1 drive_early=3"; then report fail with_ramp_drive; else report pass with_ramp_drive; fi

sed 's/^VDDL VDDL 0 0/VDDL VDDL 0 {vddl}/' "$deck" > "$work/powered.sp"
expect_fail powered_vddl "$work/powered.sp" 5 5e-6 40e-6 1e6 ".param vddl=1.98"

standin=$work/absent/channel_powerup.spice expect_fail missing_standin "$deck" 5 5e-6 40e-6 1e6

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
expect_fail garbled_deck "$work/garbled.sp" 5 5e-6 40e-6 1e6

# STIMULATOR
# The same bench on the whole stimulator, run on the channel's stand-in
# inside a stimulator stand-in whose comparator inputs load E0 if driven.
deck=$root/benches/stimulator_powerup.sp
standin=$work/stimulator_standin.spice
cat "$root/tests/cases/channel_powerup.spice" "$root/tests/cases/stimulator_powerup.spice" > "$standin"
expect_pass stimulator_known "$deck" 5 5e-6 40e-6 1e6
expect_pass stimulator_charge_over "$deck" 5 12.75e-6 40e-6 1e6
expect_pass stimulator_supply_over "$deck" 5 5e-6 40e-6 490.2e3
expect_drive stimulator_drive_leg1_p 0.61 ".param drive0n=0.59 drive0p=0.2 drive1n=0.3 drive1p=0.61"
expect_drive stimulator_drive_leg0_n 0.61 ".param drive0n=0.61 drive0p=0.2 drive1n=0.3 drive1p=0.59"

# The comparator's inputs stay at 0 V like the legs', since nothing drives them yet.
sed 's/^VCMPEN CMP_EN 0 0/VCMPEN CMP_EN 0 {vddl}/' "$deck" > "$work/stimulator_enabled.sp"
expect_fail stimulator_enabled "$work/stimulator_enabled.sp" 5 5e-6 40e-6 1e6

standin=$root/tests/cases/stimulator_powerup.spice expect_fail stimulator_missing_channel "$deck" 5 5e-6 40e-6 1e6

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/stimulator_garbled.sp"
expect_fail stimulator_garbled_deck "$work/stimulator_garbled.sp" 5 5e-6 40e-6 1e6

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
