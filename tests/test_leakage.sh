#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/leakage.sp
standin=$root/tests/cases/channel_leakage.spice
work=$root/build/tests/leakage
source "$root/tests/bench_common.sh"
names="leakage_na e0_vss_na e0_half_na e0_vddh_na e1_vss_na e1_half_na e1_vddh_na"

# HAND VALUES
# The stand-in's E0 has a resistor to VSS and E1 one to VDDH, so the current
# into E0 at V is V / ohms and into E1 it is (V - VDDH) / ohms.
# check CASE DECK VDD E0_OHMS E1_OHMS [LINE ...] passes when every figure lies
# within 0.5% and 1 pA of the hand value, and the largest on the same side of 10 nA
check() {
    local name=$1 source=$2 vdd=$3 e0_ohms=$4 e1_ohms=$5 figures
    shift 5
    figures=$(simulate "$name" "$source" "$standin" ".param vdd=$vdd" \
        ".param e0_ohms=$e0_ohms e1_ohms=$e1_ohms" "$@") || return 1
    echo "  $name:" $figures
    python3 - "$vdd" "$e0_ohms" "$e1_ohms" $figures <<'EOF'
import sys
vdd, e0_ohms, e1_ohms, *got = map(float, sys.argv[1:])
levels = [0, vdd / 2, vdd]
into_e0 = [1e9 * level / e0_ohms for level in levels]
into_e1 = [1e9 * (level - vdd) / e1_ohms for level in levels]
largest = max(map(abs, into_e0 + into_e1))
want = [largest] + into_e0 + into_e1
print("  hand:", *("%.6g" % value for value in want))
sys.exit(len(got) != 7 or (got[0] > 10) != (largest > 10) or
         any(abs(g - w) > 0.005 * abs(w) + 1e-3 for g, w in zip(got, want)))
EOF
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass known "$deck" 5 1e9 2e9

# Each electrode in turn just inside and just past 10 nA, the other at 5 nA.
# E0 peaks at VDDH and E1 at VSS.
expect_pass e0_under "$deck" 5 510.2e6 1e9
expect_pass e0_over "$deck" 5 490.2e6 1e9
expect_pass e1_under "$deck" 5 1e9 510.2e6
expect_pass e1_over "$deck" 5 1e9 490.2e6

expect_pass low_supply "$deck" 4.5 1e9 2e9 ".param vddl=1.62"

# BENCH MUTANTS
# Each copy makes one mistake that the hand values must catch: E0 read for
# both electrodes, the current's sign flipped, the largest taken from E0 alone.
sed 's/^let into_e1 = 1e9 \* i(ve1)/let into_e1 = 1e9 * i(ve0)/' "$deck" > "$work/one_electrode.sp"
expect_fail one_electrode "$work/one_electrode.sp" 5 1e9 2e9

sed 's/^let into_e0 = 1e9 \* i(ve0)/let into_e0 = -1e9 * i(ve0)/' "$deck" > "$work/flipped.sp"
expect_fail flipped_sign "$work/flipped.sp" 5 1e9 2e9

sed 's/^  if vecmax(abs(into_e1)) > leakage_na/  if 0/' "$deck" > "$work/e0_only.sp"
expect_fail e0_only "$work/e0_only.sp" 5 1e9 490.2e6

standin=$work/absent/channel_leakage.spice expect_fail missing_standin "$deck" 5 1e9 2e9

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
expect_fail garbled_deck "$work/garbled.sp" 5 1e9 2e9

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
