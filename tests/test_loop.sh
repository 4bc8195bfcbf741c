#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
deck=$root/tests/cases/loop_standin.sp
hand=$root/tests/loop_hand.py
library=$root/build/model/stim_ctrl.so
work=$root/build/tests/loop
source "$root/tests/bench_common.sh"

rm -rf "$work"
mkdir -p "$work"

# loop FOLDER [LINE ...] runs the deck with LINE added before .end
loop() {
    local folder=$1
    shift
    rm -rf "$folder"
    run_cosim "$folder" "$deck" "$@"
}

# HAND COMPARISON
# judge MODE DECK_LOG HAND_LOG. In mode hand the deck's final N2 must lie
# within one count of the hand calculation's, and abs(V_rest) of each of
# cycles 8 to 12 within 1 mV of it. The two differ only by Cel and the time
# step, estimated at under 0.1 mV, while one phase-2 pulse moves V_rest by
# about 44 mV, so a factor of 2 (about 22 mV here) or a sign error fails.
# The largest of the five, vrest_mv, is held to the same 1 mV.
# In mode flipped N2 must end at 1 or 63 and abs(V_rest) of each of cycles
# 8 to 12 must exceed 300 mV.
judge() {
    python3 - "$root/tests" "$@" 2>&1 <<'PY'
import sys

sys.path.insert(0, sys.argv.pop(1))
from cycle_log import read

mode, deck_path, hand_path = sys.argv[1:4]

deck, deck_figures = read(deck_path)
late = range(8, 13)
print("  deck V_rest mV, cycles 8 to 12:", " ".join(f"{deck[cycle][0]:.3f}" for cycle in late),
      "n2_final", f"{deck_figures['n2_final']:g}", "vrest_mv", f"{deck_figures['vrest_mv']:.3f}")
if mode == "flipped":
    at_limit = deck_figures["n2_final"] in (1, 63)
    sys.exit(not at_limit or any(abs(deck[cycle][0]) <= 300 for cycle in late))

hand, hand_figures = read(hand_path)
print("  hand V_rest mV, cycles 8 to 12:", " ".join(f"{hand[cycle][0]:.3f}" for cycle in late),
      "n2_final", f"{hand_figures['n2_final']:g}", "vrest_mv", f"{hand_figures['vrest_mv']:.3f}")
misses = [cycle for cycle in late if abs(abs(deck[cycle][0]) - abs(hand[cycle][0])) > 1.0]
sys.exit(abs(deck_figures["n2_final"] - hand_figures["n2_final"]) > 1 or bool(misses)
         or abs(deck_figures["vrest_mv"] - hand_figures["vrest_mv"]) > 1.0)
PY
}

# check NAME MODE SIGN runs the deck and the hand calculation at SIGN and
# judges them
check() {
    local folder=$work/$1 mode=$2 sign=$3
    python3 "$hand" --sign "$sign" > "$work/$1.hand" || return 1
    loop "$folder" ".param sign=$sign" || return 1
    sed -n 's/^run_seconds = */  run seconds /p' "$folder/run.log"
    judge "$mode" "$folder/run.log" "$work/$1.hand"
}

# LOOP CASES
expect_pass loop_load1 hand 1
expect_pass loop_sign_flipped flipped -1

# JUDGE CASES
# The clean run's logs with one figure moved just inside and just past each
# limit. A change that leaves the copy as it was passes, and fails the case.
clean=$work/loop_load1/run.log
flipped=$work/loop_sign_flipped/run.log

# planted NAME MODE WHICH PROGRAM judges a copy of the deck or hand log with
# the awk PROGRAM applied
planted() {
    local name=$1 mode=$2 which=$3 program=$4 deck_log hand_log source copy=$work/$1.copy
    deck_log=$clean
    hand_log=$work/loop_load1.hand
    [ "$mode" = flipped ] && deck_log=$flipped
    source=$deck_log
    [ "$which" = hand ] && source=$hand_log
    awk "$program" "$source" > "$copy"
    cmp -s "$source" "$copy" && return 1
    if [ "$which" = hand ]; then judge "$mode" "$deck_log" "$copy"; else judge "$mode" "$copy" "$hand_log"; fi
}

expect_planted() {
    local want=$1
    shift
    if planted "$@"; then
        if [ "$want" = pass ]; then report pass "$1"; else report fail "$1"; fi
    else
        if [ "$want" = pass ]; then report fail "$1"; else report pass "$1"; fi
    fi
}

# abs(V_rest) of cycle 10 moved by 0.9 and 1.1 mV away from zero.
expect_planted pass vrest_inside hand hand '$1 == "cycle" && $2 == 10 { $4 = $4 + ($4 < 0 ? -0.9 : 0.9) } 1'
expect_planted fail vrest_past hand hand '$1 == "cycle" && $2 == 10 { $4 = $4 + ($4 < 0 ? -1.1 : 1.1) } 1'
expect_planted fail vrest_doubled hand hand '$1 == "cycle" && $2 == 12 { $4 = 2 * $4 } 1'
expect_planted fail vrest_first_late_cycle hand hand '$1 == "cycle" && $2 == 8 { $4 = $4 + ($4 < 0 ? -1.1 : 1.1) } 1'
expect_planted pass n2_one_count hand hand '$1 == "n2_final" { $3 = $3 + 1 } 1'
expect_planted fail n2_two_counts hand hand '$1 == "n2_final" { $3 = $3 + 2 } 1'
expect_planted fail flipped_below_limit flipped deck '$1 == "n2_final" { $3 = 62 } 1'
expect_planted fail flipped_299_mv flipped deck '$1 == "cycle" && $2 == 10 { $4 = -299 } 1'
expect_planted pass flipped_301_mv flipped deck '$1 == "cycle" && $2 == 10 { $4 = -301 } 1'
expect_planted fail deck_cycle_missing hand deck '!($1 == "cycle" && $2 == 11)'
expect_planted fail deck_garbled_line hand deck '$1 == "cycle" && $2 == 9 { $4 = "nan(" } 1'
expect_planted fail hand_figure_missing hand hand '$1 != "vrest_mv"'
expect_planted fail deck_figure_past hand deck '$1 == "vrest_mv" { $3 = $3 + 1.1 } 1'

if judge hand "$work/absent.log" "$work/loop_load1.hand"; then report fail missing_deck_log; else report pass missing_deck_log; fi
if judge hand "$clean" "$work/absent.hand"; then report fail missing_hand_log; else report pass missing_hand_log; fi

library=$work/absent/stim_ctrl.so expect_fail missing_library hand 1
hand=$work/absent.py expect_fail missing_hand_script hand 1

head -c "$(($(wc -c < "$deck") / 2))" "$deck" > "$work/garbled.sp"
deck=$work/garbled.sp expect_fail garbled_deck hand 1

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
