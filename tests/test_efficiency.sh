#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/benches/efficiency.sp
standin=$root/tests/cases/channel_ideal.spice
work=$root/build/tests/efficiency
names="efficiency_pct"
source "$root/tests/bench_common.sh"

# HAND CALCULATION
# The tissue loop is Rs + 2 Ron in series with Cdl, stepped with exact exponentials
# over every PWM interval and the rest until abs(Vcdl) is 1 mV. Each pulse also
# charges one electrode's Cel to VDDH through its high switch and empties it
# through its low switch, so the supply gives Cel VDDH^2 a pulse that misses Rs:
#   efficiency = Rs / (Rs + 2 Ron) x loop / (loop + (N1 + N2) Cel VDDH^2)
hand() {
    python3 - "$1" "$2" <<'EOF'
import math, re, sys

text = open(sys.argv[1]).read()
ron = float(sys.argv[2])
scales = {"meg": 1e6, "k": 1e3, "": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

def number(word):
    match = re.fullmatch(r"([-+.\deE]+)(meg|[kmunp]?)", word.lower())
    return float(match[1]) * scales[match[2]]

params = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"(?im)^\.param (.*)$", text))))
value = {name: number(params[name]) for name in ("vdd", "period", "ontime", "start", "phase1", "phase2")}
element = {name: number(re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", text)[1]) for name in ("RS", "CDL", "CEL0")}

vdd, period, ontime = value["vdd"], value["period"], value["ontime"]
phase1, phase2 = int(value["phase1"]), int(value["phase2"])
loop_ohm = element["RS"] + 2 * ron
tau = loop_ohm * element["CDL"]
vcdl, loop = 0.0, 0.0

def interval(drive, length):
    global vcdl, loop
    loop += element["CDL"] / 2 * (drive - vcdl) ** 2 * (1 - math.exp(-2 * length / tau))
    vcdl = drive + (vcdl - drive) * math.exp(-length / tau)

interval(0, value["start"])
for _ in range(phase1):
    interval(vdd, ontime)
    interval(0, period - ontime)
interval(0, period)
for _ in range(phase2):
    interval(-vdd, ontime)
    interval(0, period - ontime)
interval(0, tau * math.log(abs(vcdl) / 1e-3))

cel_loss = (phase1 + phase2) * element["CEL0"] * vdd ** 2
print(100 * element["RS"] / loop_ohm * loop / (loop + cel_loss))
EOF
}

# check CASE DECK CHANNEL RON [LINE ...] passes when the figure is within 1% of the hand calculation
check() {
    local name=$1 source=$2 channel=$3 ron=$4 figure expected
    shift 4
    figure=$(simulate "$name" "$source" "$channel" "$@") || return 1
    expected=$(hand "$deck" "$ron") || return 1
    echo "  $name: efficiency_pct $figure, hand $expected"
    python3 -c 'import sys; figure, expected = map(float, sys.argv[1:]); sys.exit(abs(figure - expected) > 0.01 * expected)' "$figure" "$expected"
}

mkdir -p "$work"

# STAND-IN CASES
expect_pass ideal "$deck" "$standin" 50

# The stand-in's switches are 100 Ohm here, so the 50 Ohm calculation must miss.
expect_fail wrong_ron "$deck" "$standin" 50 ".param ideal_ron=100"

# Just inside and just past the 1% tolerance: 58 Ohm switches move the figure
# by about 0.6% from the 50 Ohm calculation, 64 Ohm by about 1.2%.
expect_pass near_ron "$deck" "$standin" 50 ".param ideal_ron=58"
expect_fail past_ron "$deck" "$standin" 50 ".param ideal_ron=64"

# The run stops before Vcdl is below 1 mV.
expect_fail unsettled "$deck" "$standin" 50 ".param tstop=300u"

expect_fail missing_standin "$deck" "$work/absent/channel_ideal.spice" 50

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
expect_fail garbled_deck "$work/garbled.sp" "$standin" 50

# STEP CHECK
# Run once outside CI with --step: the schematic at tt, tstep 100 ns against 10 ns.
if [ "${1:-}" = --step ]; then
    corner=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    setting=(".temp 37" ".param vdd=5 vddl=1.8")
    coarse=$(simulate step_100n "$deck" "$root/cells/sustim_channel.spice" "$corner" "${setting[@]}")
    fine=$(simulate step_10n "$deck" "$root/cells/sustim_channel.spice" "$corner" "${setting[@]}" ".param tstep=10n")
    echo "  step: efficiency_pct ${coarse:-none} at 100 ns, ${fine:-none} at 10 ns"
    if [ -n "$coarse" ] && [ -n "$fine" ] &&
        python3 -c 'import sys; coarse, fine = map(float, sys.argv[1:]); sys.exit(abs(coarse - fine) >= (coarse - 80) / 10)' "$coarse" "$fine"; then
        report pass step
    else
        report fail step
    fi
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
