#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$root/rtl/stim_ctrl.v
testbench=$root/rtl/stim_ctrl_tb.v
deck=$root/tests/cases/stim_ctrl_cosim.sp
wrapper=$root/rtl/stim_ctrl.spice
library=$root/build/model/stim_ctrl.so
work=$root/build/tests/stim_ctrl
source "$root/tests/bench_common.sh"

rm -rf "$work"
mkdir -p "$work"

# ICARUS TESTBENCH
# run_testbench NAME RTL [PLUSARG ...] compiles the testbench with RTL and
# runs it into NAME.log, and fails when either step fails or times out
run_testbench() {
    local name=$1 source=$2
    shift 2
    iverilog -g2005 -Wall -Wno-timescale -o "$work/$name.vvp" "$testbench" "$source" \
        > "$work/$name.compile.log" 2>&1 || return 1
    (cd "$work" && timeout 300 nice vvp -n "$name.vvp" "$@" > "$name.log" 2>&1) || return 1
}

# The testbench's own cases count as this suite's, and a testbench that
# cannot run or ends without its count line is one failure.
if run_testbench clean "$rtl" && tail -n 1 "$work/clean.log" | grep -qE '^[0-9]+ passed, [0-9]+ failed$'; then
    while read -r verdict name rest; do
        if [ "$verdict" = PASS ]; then report pass "$name"; else report fail "$name ${rest#: }"; fi
    done < <(grep -E '^(PASS|FAIL) ' "$work/clean.log")
else
    report fail testbench_runs
    tail -n 5 "$work/clean.log" "$work/clean.compile.log" 2>/dev/null
fi

# RTL MUTANTS
# Each copy of the RTL makes one mistake that the testbench must catch. A
# pattern that no longer matches leaves the copy unchanged, and passes.
check_mutant() {
    local name=$1 copy=$work/$1.v
    shift
    sed "$@" "$rtl" > "$copy"
    cmp -s "$rtl" "$copy" && return 0
    run_testbench "$name" "$copy" || return 1
    tail -n 1 "$work/$name.log" | grep -qE '^[0-9]+ passed, 0 failed$' && return 0
    echo "  $name:" $(grep '^FAIL' "$work/$name.log" | cut -d: -f1 | cut -d' ' -f2)
    return 1
}

expect_mutant() {
    if check_mutant "$@"; then report fail "$1"; else report pass "$1"; fi
}

expect_mutant mutant_phase1_41_periods -e "s/PHASE1_PERIODS = 6'd40/PHASE1_PERIODS = 6'd41/"
expect_mutant mutant_gap_6_ticks -e "s/GAP_TICKS = 16'd5/GAP_TICKS = 16'd6/"
expect_mutant mutant_measure_2_ticks -e "s/MEASURE_TICKS = 16'd3/MEASURE_TICKS = 16'd2/"
expect_mutant mutant_step_not_halved -e "s/search_step >> 1/search_step/"
expect_mutant mutant_upper_limit_62 -e "s/n2_up > 7'd63 ? 6'd63/n2_up > 7'd62 ? 6'd62/"
expect_mutant mutant_lower_limit_0 -e "s/n2_down\[6\] || n2_down == 7'd0 ? 6'd1/n2_down[6] ? 6'd1/"
expect_mutant mutant_sign_flipped -e "s/CMP_OUT ? (n2_up/!CMP_OUT ? (n2_up/"
expect_mutant mutant_duty_change_ignored -e "s/if (duty1_next != duty1) begin/if (1'b0) begin/"
expect_mutant mutant_no_high_clamp -e "s/clamp_duty = 3'd4;/clamp_duty = value;/"
expect_mutant mutant_synchronous_reset -e "s/always @(posedge CLK or posedge RESET)/always @(posedge CLK)/"
expect_mutant mutant_e1_floats_in_update -e "s/EN1 <= 1'b1;/EN1 <= state_next != UPDATE;/"
expect_mutant mutant_pol0_from_input -e "s/output reg POL0,/output POL0,/" -e "s/POL0 <= /pol0_register <= /" \
    -e "s/^    reg \[2:0\] state;/    reg pol0_register;\n    assign POL0 = pol0_register | CMP_OUT;\n    reg [2:0] state;/"

# D_COSIM AGAINST ICARUS
# cosim FOLDER SCRIPT CYCLES DUTY1 DUTY2 REST runs the Icarus testbench in
# script mode into FOLDER/icarus.txt and the deck through the model into
# FOLDER/run.log. The comparator's answer for each cycle is set 100 ticks
# into its phase 1, from the cycle lengths of the table, and the controller
# takes it at the end of the update tick.
cosim() {
    local folder=$1 script=$2 cycles=$3 duty1=$4 duty2=$5 rest=$6
    rm -rf "$folder"
    mkdir -p "$folder"
    (cd "$folder" && timeout 300 nice vvp -n "$work/clean.vvp" "+script=$script" "+cycles=$cycles" \
        "+duty1=$duty1" "+duty2=$duty2" "+rest=$rest" > icarus.txt 2>&1) || return 1
    grep -q '^error' "$folder/icarus.txt" && return 1

    python3 - "$script" "$cycles" "$duty1" "$duty2" "$rest" > "$folder/script.spice" <<'PY' || return 1
import sys
script, cycles, duty1, duty2, rest = sys.argv[1], *map(int, sys.argv[2:])
answers = script.split(",")
if len(answers) < cycles or any(answer not in ("0", "1") for answer in answers):
    sys.exit("garbled script")
n2, step, start, level = 32, 16, 1e-6, 0.0
points = ["0 0"]
for answer in map(int, answers[:cycles]):
    points += [f"{start + 100e-6:.9e} {level}", f"{start + 100.001e-6:.9e} {1.8 * answer}"]
    level = 1.8 * answer
    start += (200 + 5 + 5 * n2 + 3 + 1 + rest) * 1e-6
    n2 = min(n2 + step, 63) if answer else max(n2 - step, 1)
    step = max(step // 2, 1)
print(f".param duty1={duty1} duty2={duty2} rest={rest}")
print("VANSWERS CMP_OUT 0 PWL(")
print("\n".join("+ " + point for point in points) + " )")
print(f".csparam cycles={cycles} stop={start + 10e-6:.9e}")
PY

    run_cosim "$folder" "$deck"
}

# compare ICARUS LOG CYCLES passes when both list CYCLES cycles and every
# number of one lies within 0.01 of the other's
compare() {
    python3 - "$1" "$2" "$3" 2>&1 <<'PY'
import sys

def cycles(path):
    rows = []
    for line in open(path):
        words = line.split()
        if not words or words[0] != "cycle":
            continue
        fields = dict(zip(words[2::2], map(float, words[3::2])))
        if len(words) != 20 or int(words[1]) != len(rows) + 1:
            print(f"  unparsed line in {path}: {line.strip()}")
            sys.exit(1)
        rows.append(fields)
    return rows

icarus, deck, count = cycles(sys.argv[1]), cycles(sys.argv[2]), int(sys.argv[3])
if len(icarus) != count or len(deck) != count:
    print(f"  {len(icarus)} Icarus and {len(deck)} deck cycles, want {count}")
    sys.exit(1)
misses = [f"cycle {number} {name} {row[name]:g} against {deck[number - 1].get(name)}"
          for number, row in enumerate(icarus, 1) for name in row
          if abs(row[name] - deck[number - 1].get(name, 1e9)) > 0.01]
print("  " + ", ".join(f"{row['n2']:g}" for row in deck), "(N2 in the deck)")
for miss in misses:
    print("  " + miss)
sys.exit(bool(misses))
PY
}

# check NAME SCRIPT CYCLES DUTY1 DUTY2 REST
check() {
    local folder=$work/$1
    cosim "$folder" "${@:2}" || return 1
    compare "$folder/icarus.txt" "$folder/run.log" "$3"
}

# A script that reaches each limit with mixed answers, then other registers.
expect_pass cosim_upper_limit 1,1,1,1,1,1,0,0,1,0,1,0 12 1 1 20
expect_pass cosim_lower_limit 0,0,0,0,0,0,1,1,0,1,1,0 12 3 2 37
expect_pass cosim_no_rest 1,0,1,0 4 4 4 0

# Planted differences. A copy of the Icarus lines moved by one tick or one
# count must not match the deck.
check_altered() {
    local folder=$work/cosim_upper_limit program=$2
    awk "$program" "$folder/icarus.txt" > "$work/$1.txt"
    cmp -s "$folder/icarus.txt" "$work/$1.txt" && return 0
    compare "$work/$1.txt" "$folder/run.log" 12
}

expect_altered() {
    if check_altered "$@"; then report fail "$1"; else report pass "$1"; fi
}

expect_altered icarus_phase2_one_tick '$2 == 5 { $10 += 1 } 1'
expect_altered icarus_rest_one_tick '$2 == 12 { $16 -= 1 } 1'
expect_altered icarus_n2_one_count '$2 == 7 { $4 += 1 } 1'
expect_altered icarus_cycle_missing '$2 != 12'

library=$work/absent/stim_ctrl.so expect_fail missing_library 1,0,1,0 4 1 1 20
expect_fail garbled_script 1,0,2,1 4 1 1 20
expect_fail short_script 1,0,1 4 1 1 20

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck 1,0,1,0 4 1 1 20

# WRAPPER MUTANTS
sed 's/^ACONTROLLER \[clock reset d1_2 d1_1 d1_0/ACONTROLLER [clock reset d1_0 d1_1 d1_2/' "$wrapper" > "$work/duty_reversed.spice"
wrapper=$work/duty_reversed.spice expect_fail wrapper_duty1_reversed 1,0,1,0 4 3 1 20

sed -e 's/ d2_0 comparator$/ d2_0/' -e 's/ r1 r0\]$/ r1 r0 comparator]/' "$wrapper" > "$work/declared_order.spice"
wrapper=$work/declared_order.spice expect_fail wrapper_declared_order 1,0,1,0 4 1 1 20

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
