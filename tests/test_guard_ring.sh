#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/rules/guard_ring.py
work=$root/build/tests/guard_ring
: "${PDK_ROOT:=/opt/pdk}"
source "$root/tests/bench_common.sh"

# CASES
rm -rf "$work"
mkdir -p "$work"
if ! magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        "$root/tests/cases/guard_ring_cases.tcl" </dev/null > "$work/cases.log" 2>&1; then
    tail -n 20 "$work/cases.log"
    echo "0 passed, 1 failed"
    exit 1
fi

# RUNNING
# guard NAME [ARGUMENT ...] runs the script with -rd ARGUMENT and keeps its
# output in NAME.log; without arguments it checks NAME.gds into NAME.lyrdb
guard() {
    local name=$1 variable options=()
    shift
    if [ $# -eq 0 ]; then
        set -- "input=$work/$name.gds" "report=$work/$name.lyrdb"
    fi
    for variable in "$@"; do
        options+=(-rd "$variable")
    done
    klayout -b -r "$script" "${options[@]}" > "$work/$name.log" 2>&1
}

# inside NAME LOG RULE passes when the location on the RULE line lies in
# the diffusion box that the case script wrote for NAME
inside() {
    local where
    where=$(sed -n "s/^$3: [^(]* at (\([-0-9.]*\), \([-0-9.]*\)).*/\1 \2/p" "$2" | head -n 1)
    [ -n "$where" ] || return 1
    awk -v name="$1" -v where="$where" '
        $1 == name { split(where, point, " "); found = 1
            ok = point[1] >= $2 && point[1] <= $4 && point[2] >= $3 && point[2] <= $5 }
        END { exit !(found && ok) }' "$work/boxes.txt"
}

# VERDICTS
# clean NAME: exit 0 with the summary line
clean() {
    guard "$1"
    local status=$?
    if [ $status -eq 0 ] && grep -q "^guard: $1 clean, 1 5 V transistors checked" "$work/$1.log"; then
        report pass "$1 clean"
    else
        report fail "$1 clean (exit $status)"
    fi
}

# missed NAME RULE TEXT: exit 1 with a RULE line saying TEXT at a point of the transistor
missed() {
    guard "$1"
    local status=$?
    if [ $status -eq 1 ] && grep -q "^$2: .*$3" "$work/$1.log" && inside "$1" "$work/$1.log" "$2"; then
        report pass "$1 $2"
    else
        report fail "$1 $2 (exit $status)"
    fi
}

# refused NAME TEXT [ARGUMENT ...]: exit 2 with a message saying TEXT
refused() {
    local name=$1 text=$2 status
    shift 2
    guard "$name" "$@"
    status=$?
    if [ $status -eq 2 ] && grep -q "^guard: .*$text" "$work/$name.log"; then
        report pass "$name refused"
    else
        report fail "$name refused (exit $status)"
    fi
}

# RINGS
clean nmos_ring
missed nmos_ring_gap guard.1 "5 V NMOS of 2.00 um at .* closed p+ tap ring"
clean pmos_ring
missed pmos_in_p_ring guard.1 "5 V PMOS of 2.00 um at .* closed n+ tap ring in n-well"
missed nmos_in_n_ring guard.1 "5 V NMOS of 2.00 um at .* closed p+ tap ring"
missed nmos_in_nwell guard.1 "5 V NMOS of 2.00 um at .* closed p+ tap ring"

# CONTACTS
clean pitch_2000
missed pitch_2005 guard.2 "contacts 2.005 um apart along its p+ tap ring"
clean corner_2000
missed corner_2005 guard.2 "contacts 2.005 um apart along its p+ tap ring"
missed no_contacts guard.2 "has no contact on its p+ tap ring"

# BRIDGE SWITCHES
missed switch_alone guard.3 "NMOS of 96.00 um .* n+ collector ring in n-well"
clean switch_collector
missed switch_collector_2005 guard.4 "contacts 2.005 um apart along its n+ collector ring"
missed pmos_switch_alone guard.3 "PMOS of 120.00 um .* p+ collector ring"
clean pmos_switch_collector
clean width_20000
missed width_20010 guard.3 "NMOS of 20.01 um"

# REPORT FILE
if grep -q "<category>'guard.2'</category>" "$work/pitch_2005.lyrdb" \
        && grep -q "text: '5 V NMOS of 2.00 um" "$work/pitch_2005.lyrdb"; then
    report pass "pitch_2005 marker in the report"
else
    report fail "pitch_2005 marker in the report"
fi
if [ -s "$work/nmos_ring.lyrdb" ] && ! grep -q "<item>" "$work/nmos_ring.lyrdb"; then
    report pass "nmos_ring report without markers"
else
    report fail "nmos_ring report without markers"
fi

# INPUTS THAT CANNOT BE DECIDED
python3 - "$work" <<'PY'
import sys
import klayout.db as db

work = sys.argv[1]
layout = db.Layout()
layout.create_cell("empty")
layout.write(f"{work}/empty.gds")

layout = db.Layout()
layout.read(f"{work}/nmos_ring.gds")
extra = layout.create_cell("extra")
extra.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 1000, 1000))
layout.write(f"{work}/two_tops.gds")
PY
head -c "$(($(wc -c < "$work/nmos_ring.gds") / 2))" "$work/nmos_ring.gds" > "$work/garbled.gds"

refused no_input "no input given" "report=$work/no_input.lyrdb"
refused missing "does not exist" "input=$work/absent.gds"
refused garbled "cannot read" "input=$work/garbled.gds"
refused empty "top cell empty .* is empty" "input=$work/empty.gds"
refused two_tops "has 2 top cells" "input=$work/two_tops.gds"
refused ring_only "has no 5 V transistor" "input=$work/ring_only.gds"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
