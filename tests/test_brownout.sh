#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/brownout.sp
standin=$root/tests/cases/channel_brownout.spice
work=$root/build/tests/brownout
names="wrong_drive_v load_nc supply_peak_ua hold_v fast_hold_v run_seconds"
source "$root/tests/bench_common.sh"

# HAND VALUES
# The stand-in's E0 takes 20 uA for 10 us at 30 us and gives it back at 50 us,
# so the load passes 0.2 nC each way inside the window. VDDH feeds 1 MOhm
# alone, and HOLD is at VDDH while VDDL is below 1 V, in the slow sag and in
# each fast sag unless least_hold gives another least peak.
# check CASE VDD VDDL SAG DRIVE CHARGE [LINE ...] passes when wrong_drive_v,
# hold_v and fast_hold_v lie within 1 mV of their hand values, and load_nc and
# supply_peak_ua within 0.5%
check() {
    local name=$1 vdd=$2 vddl=$3 sag=$4 drive=$5 charge=$6 figures
    shift 6
    figures=$(simulate "$name" "$deck" "$standin" ".param vdd=$vdd vddl=$vddl sag=$sag" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vdd" "$sag" "$drive" "$charge" "${least_hold:-default}" $figures <<'PY'
import sys
vdd, sag, drive, charge = map(float, sys.argv[1:5])
fast_hold = vdd if sag < 1 else 0
if sys.argv[5] != "default":
    fast_hold = float(sys.argv[5])
got = list(map(float, sys.argv[6:]))
want = [drive, charge, vdd / 1e6 * 1e6, vdd if sag < 1 else 0, fast_hold]  # 1 MOhm, in uA
print("  hand:", *want)
sys.exit(len(got) != 6
         or abs(got[0] - want[0]) > 1e-3
         or abs(got[1] - want[1]) > 0.005 * want[1] + 1e-4
         or abs(got[2] - want[2]) > 0.005 * want[2]
         or abs(got[3] - want[3]) > 1e-3
         or abs(got[4] - want[4]) > 1e-3
         or got[5] < 0)
PY
}

mkdir -p "$work"

# SAG CASES
expect_pass known 5 1.8 0.7 0 0.4
expect_pass low_corner 4.5 1.62 0.7 0 0.4
expect_pass shallow_sag 5 1.8 1.4 0 0.4

# LOAD CHARGE
# Charge is taken from 20 us to 95 us. A pulse across an end of the window
# counts from that end, with its ramps of 0.1 us. The current in RS lags the
# stand-in's by RS x CEL0, 20 ns, so 0.4 pC more at the start and less at the stop.
expect_pass one_way 5 1.8 0.7 0 0.2 ".param return_current=0"
expect_pass before_window 5 1.8 0.7 0 0 ".param load_start=5u return_current=0"
expect_pass after_window 5 1.8 0.7 0 0 ".param load_start=96u return_current=0"
expect_pass across_start 5 1.8 0.7 0 0.1014 ".param load_start=15u return_current=0"
expect_pass across_stop 5 1.8 0.7 0 0.0986 ".param load_start=90u return_current=0"

# WRONG DRIVE
# Each of the three judged switches has the largest drive in turn, just
# under or just over the 0.6 V row, and the others lie below it.
expect_pass drive_none 5 1.8 0.7 0 0.4
expect_pass drive_leg0_n_over 5 1.8 0.7 0.61 0.4 ".param drive0n=0.61 drive0p=0.2 drive1p=0.59"
expect_pass drive_leg0_p_under 5 1.8 0.7 0.59 0.4 ".param drive0p=0.59 drive0n=0.58 drive1p=0.1"
expect_pass drive_leg1_p_over 5 1.8 0.7 0.61 0.4 ".param drive1p=0.61 drive0n=0.59 drive0p=0.2"
expect_pass drive_leg1_p_under 5 1.8 0.7 0.59 0.4 ".param drive1p=0.59 drive0p=0.58 drive0n=0.2"

# A drive that appears only while VDDL is below 1 V.
expect_pass drive_in_sag 5 1.8 0.7 0.7 0.4 ".param sag1p=0.7 drive0n=0.1"

# FAST SAGS
# The bench's fast sags run from 110.7, 136.5, 162.7 and 189.2 us for 7 us
# each. The stand-in's spans of 105 to 125, 130 to 150, 155 to 180 and 182 to
# 210 us each hold one of them whole. A drive that appears only in the third,
# just over and just under the row.
expect_pass drive_in_fast_sag_over 5 1.8 0.7 0.61 0.4 ".param sag1p=0.61 sag_from=155u sag_to=180u drive0n=0.1"
expect_pass drive_in_fast_sag_under 5 1.8 0.7 0.59 0.4 ".param sag1p=0.59 sag_from=155u sag_to=180u drive0n=0.1"

# HOLD peaks of 3 and 4 V in the second and third fast sags, in both orders,
# and one fast sag at each end in which HOLD never rises.
least_hold=3 expect_pass fast_hold_second_least 5 1.8 0.7 0 0.4 \
    ".param scale1=0.6 scale1_from=130u scale1_to=150u scale2=0.8 scale2_from=155u scale2_to=180u"
least_hold=3 expect_pass fast_hold_third_least 5 1.8 0.7 0 0.4 \
    ".param scale1=0.8 scale1_from=130u scale1_to=150u scale2=0.6 scale2_from=155u scale2_to=180u"
least_hold=0 expect_pass fast_hold_first_missed 5 1.8 0.7 0 0.4 ".param scale1=0 scale1_from=105u scale1_to=125u"
least_hold=0 expect_pass fast_hold_last_missed 5 1.8 0.7 0 0.4 ".param scale1=0 scale1_from=182u scale1_to=210u"

# GRACE
# POL0 rises at 41 us and falls at 42 us, both edges 1 ns long, so the grace
# ends at 41.051 and 42.051 us. The 40 ns bursts lie inside it or start 4 ns after it.
expect_pass grace_inside_n 5 1.8 0.7 0.2 0.4 ".param drive1p=0.2 burst0n=0.61 burst_start=41.005u"
expect_pass grace_after_n 5 1.8 0.7 0.61 0.4 ".param drive1p=0.2 burst0n=0.61 burst_start=41.055u"
expect_pass grace_inside_p 5 1.8 0.7 0.2 0.4 ".param drive1p=0.2 burst0p=0.61 burst_start=42.005u"
expect_pass grace_after_p 5 1.8 0.7 0.61 0.4 ".param drive1p=0.2 burst0p=0.61 burst_start=42.055u"

# SWITCHES THAT ARE ON
# Full drive on a switch whose inputs turn it on, 10 ns after each POL0 edge.
expect_pass on_leg1_n 5 1.8 0.7 0.2 0.4 ".param on1n=5 drive0n=0.2"
expect_pass on_leg0_p 5 1.8 0.7 0.25 0.4 ".param on0p=5 drive1p=0.25"
expect_pass on_leg0_n 5 1.8 0.7 0.3 0.4 ".param on0n=5 drive0p=0.3"

# BENCH MUTANTS
# Each copy makes one mistake that must not pass.
sed 's/grace=50n/grace=0/' "$deck" > "$work/no_grace.sp"
deck=$work/no_grace.sp expect_fail grace_removed 5 1.8 0.7 0.2 0.4 ".param drive1p=0.2 burst0n=0.61 burst_start=41.005u"

sed 's/grace=50n/grace=100n/' "$deck" > "$work/double_grace.sp"
deck=$work/double_grace.sp expect_fail grace_doubled 5 1.8 0.7 0.61 0.4 ".param drive1p=0.2 burst0p=0.61 burst_start=42.055u"

sed 's/(v(vddh) - v(xdut\.x0\.gp))/(v(xdut.x0.gp) - v(vddh))/' "$deck" > "$work/leg0_sign.sp"
deck=$work/leg0_sign.sp expect_fail leg0_p_sign 5 1.8 0.7 0.59 0.4 ".param drive0p=0.59 drive0n=0.58 drive1p=0.1"

sed 's/^let wrong_p1 = v(vddh) - v(xdut\.x1\.gp)/let wrong_p1 = v(xdut.x1.gp) - v(vddh)/' "$deck" > "$work/leg1_sign.sp"
deck=$work/leg1_sign.sp expect_fail leg1_p_sign 5 1.8 0.7 0.61 0.4 ".param drive1p=0.61 drive0n=0.59 drive0p=0.2"

sed 's/^let drawn = -i(vddh)/let drawn = i(vddh)/' "$deck" > "$work/flipped.sp"
deck=$work/flipped.sp expect_fail flipped_supply 5 1.8 0.7 0 0.4

sed 's/abs(@rs\[i\])/@rs[i]/' "$deck" > "$work/signed.sp"
deck=$work/signed.sp expect_fail signed_charge 5 1.8 0.7 0 0.4

sed 's/{fast3+fast_edge} {sag} {fast3+fast_edge+fast_hold} {sag}/{fast3+fast_edge} {vddl} {fast3+fast_edge+fast_hold} {vddl}/' \
    "$deck" > "$work/fast_shallow.sp"
deck=$work/fast_shallow.sp expect_fail fast_sag_shallow 5 1.8 0.7 0.61 0.4 ".param sag1p=0.61 sag_from=155u sag_to=180u drive0n=0.1"

sed 's/ - abs(fast/ + abs(fast/' "$deck" > "$work/fast_largest.sp"
least_hold=3 deck=$work/fast_largest.sp expect_fail fast_hold_largest 5 1.8 0.7 0 0.4 \
    ".param scale1=0.6 scale1_from=130u scale1_to=150u scale2=0.8 scale2_from=155u scale2_to=180u"

sed 's/from=\$&fast4_start to=\$&fast4_stop/from=$\&fast3_start to=$\&fast3_stop/' "$deck" > "$work/fast_window.sp"
least_hold=0 deck=$work/fast_window.sp expect_fail fast_hold_wrong_window 5 1.8 0.7 0 0.4 ".param scale1=0 scale1_from=182u scale1_to=210u"

standin=$work/absent/channel_brownout.spice expect_fail missing_standin 5 1.8 0.7 0 0.4

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck 5 1.8 0.7 0 0.4

# HELD LEVEL
deck=$root/benches/brownout_hold.sp
standin=$root/tests/cases/channel_hold.spice
names="supply_ua supply_peak_ua drive_v hold_v run_seconds"

# HAND VALUES
# At the end VDDH feeds only the stand-in's resistor, so the supply current
# is VDD / ohms. The peak adds the late 20 uA, which ends before the last
# microsecond. HOLD is at VDDH below 1 V of VDDL.
# check CASE VDD VDDL LEVEL OHMS DRIVE [LINE ...] passes when both currents lie
# within 0.5% of the hand values, the supply on the same side of 10 uA, and
# the drive and HOLD within 1 mV
check() {
    local name=$1 vdd=$2 vddl=$3 level=$4 ohms=$5 drive=$6 figures
    shift 6
    figures=$(simulate "$name" "$deck" "$standin" ".param vdd=$vdd vddl=$vddl level=$level" \
        ".param supply_ohms=$ohms" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vdd" "$level" "$ohms" "$drive" $figures <<'PY'
import sys
vdd, level, ohms, drive, *got = map(float, sys.argv[1:])
want = [vdd / ohms * 1e6, (vdd / ohms + 20e-6) * 1e6, drive, vdd if level < 1 else 0]
print("  hand:", *want)
sys.exit(len(got) != 5
         or any(abs(g - w) > 0.005 * w for g, w in zip(got[:2], want[:2]))
         or (got[0] > 10) != (want[0] > 10)
         or any(abs(g - w) > 1e-3 for g, w in zip(got[2:4], want[2:4]))
         or got[4] < 0)
PY
}

# STAND-IN CASES
expect_pass hold_known 5 1.8 0.9 1e6 0
expect_pass hold_low_corner 4.5 1.62 0.9 1e6 0
expect_pass hold_released 5 1.8 1.2 1e6 0

# Just inside and just past 10 uA.
expect_pass hold_supply_under 5 1.8 0.9 510.2e3 0
expect_pass hold_supply_over 5 1.8 0.9 490.2e3 0

# A late current that ends 0.1 us before the window.
expect_pass hold_late_end 5 1.8 0.9 1e6 0 ".param late_start=60u late_end=68.9u"

# The stand-in returns more current to VDDH than its resistor draws, so the bench must stop.
expect_fail hold_backflow 5 1.8 0.9 1e6 0 ".param back_current=10u"

# SWITCH GATES
# Each switch has the largest drive in turn, the others below it.
expect_pass hold_leg0_n 5 1.8 0.9 1e6 0.4 ".param drive0n=0.4 drive1n=0.3 drive0p=0.2 drive1p=0.35"
expect_pass hold_leg1_n 5 1.8 0.9 1e6 0.45 ".param drive0n=0.4 drive1n=0.45 drive0p=0.2 drive1p=0.35"
expect_pass hold_leg0_p 5 1.8 0.9 1e6 0.5 ".param drive0n=0.4 drive1n=0.3 drive0p=0.5 drive1p=0.45"
expect_pass hold_leg1_p 5 1.8 0.9 1e6 0.55 ".param drive0n=0.4 drive1n=0.3 drive0p=0.5 drive1p=0.55"

# A drive that ends before VDDL starts to fall is not counted.
expect_pass hold_early 5 1.8 0.9 1e6 0.1 ".param drive0n=0.1 early_drive=3"

# BENCH MUTANTS
sed 's/^let drawn = -i(vddh)/let drawn = i(vddh)/' "$deck" > "$work/hold_flipped.sp"
deck=$work/hold_flipped.sp expect_fail hold_flipped_supply 5 1.8 0.9 1e6 0

sed 's/avg drawn from=\$&window_start/avg drawn from=0/' "$deck" > "$work/hold_whole_run.sp"
deck=$work/hold_whole_run.sp expect_fail hold_whole_run_supply 5 1.8 0.9 1e6 0

sed 's/max drive from=\$&fall_start/max drive from=0/' "$deck" > "$work/hold_early.sp"
deck=$work/hold_early.sp expect_fail hold_drive_from_start 5 1.8 0.9 1e6 0.1 ".param drive0n=0.1 early_drive=3"

standin=$work/absent/channel_hold.spice expect_fail hold_missing_standin 5 1.8 0.9 1e6 0

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/hold_garbled.sp"
deck=$work/hold_garbled.sp expect_fail hold_garbled_deck 5 1.8 0.9 1e6 0

# STEP CHECK
# Run once outside CI with --step: the extracted channel at ff_hot with a sag
# to 0.7 V, and at ss_cold with a sag to 0.4 V, where a strong timer keeper
# once flipped the detector to idle in a 100 ns step. Each is run at tstep
# 100 ns against 10 ns. The step may move wrong_drive_v by no more than a
# tenth of its distance from the 0.6 V row, on either side, and load_nc by 1%.
step_check() {
    local name=$1 corner=$2 coarse fine
    shift 2
    coarse=$(simulate ${name}_100n "$work/extracted_names.sp" "$netlist" "$corner" "$@") || coarse=
    fine=$(simulate ${name}_10n "$work/extracted_names.sp" "$netlist" "$corner" "$@" ".param tstep=10n") || fine=
    if [ -n "$coarse" ] && [ -n "$fine" ] && python3 - $coarse $fine <<'PY'
import sys
coarse_drive, coarse_charge, fine_drive, fine_charge = map(float, sys.argv[1:])
print(f"  step: wrong_drive_v {coarse_drive:.4g} V at 100 ns, {fine_drive:.4g} V at 10 ns, moved {coarse_drive - fine_drive:+.3g} V")
print(f"  step: load_nc {coarse_charge:.5g} at 100 ns, {fine_charge:.5g} at 10 ns, moved {coarse_charge - fine_charge:+.3g} nC")
sys.exit(abs(coarse_drive - fine_drive) > abs(0.6 - coarse_drive) / 10
         or abs(coarse_charge - fine_charge) > 0.01 * fine_charge)
PY
    then
        report pass "step $name"
    else
        report fail "step $name"
    fi
}

if [ "${1:-}" = --step ]; then
    deck=$root/benches/brownout.sp
    names="wrong_drive_v load_nc"
    (cd "$root" && signoff extract signoff/sustim.toml sustim_channel) > "$work/extract.log" 2>&1 || report fail extract

    # The extracted netlist joins an inner net's path with underscores.
    sed 's/xdut\.x\([01]\)\.g\([np]\)/xdut.x\1_g\2/g' "$deck" > "$work/extracted_names.sp"
    netlist=$root/build/extracted/sustim_channel.spice
    step_check ff_hot ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff" ".temp 125" ".param vdd=5.5 vddl=1.98 sag=0.7"
    step_check ss_cold ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss" ".temp -40" ".param vdd=4.5 vddl=1.62 sag=0.4"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
