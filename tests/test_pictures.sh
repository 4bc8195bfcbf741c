#!/bin/bash
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
script=$root/doc/pictures/render.py
work=$root/build/tests/pictures
: "${PYTHON_EXE:=/opt/eda/bin/python}"
source "$root/tests/bench_common.sh"

rm -rf "$work"
mkdir -p "$work/cases"
if ! "$PYTHON_EXE" "$root/tests/cases/picture_cases.py" "$work/cases" > "$work/cases.log" 2>&1; then
    cat "$work/cases.log"
    echo "0 passed, 1 failed"
    exit 1
fi

# size PNG prints the width and height from the PNG header
size() {
    python3 - "$1" <<'PYTHON'
import struct
import sys

with open(sys.argv[1], "rb") as file:
    head = file.read(24)
if head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
    sys.exit(f"{sys.argv[1]} is not a PNG")
print("%d x %d" % struct.unpack(">II", head[16:24]))
PYTHON
}

# inked PNG prints the number of pixels that are not white
inked() {
    "$PYTHON_EXE" - "$1" <<'PYTHON'
import sys

import klayout.lay as lay

image = lay.PixelBuffer.read_png(sys.argv[1])
print(sum(1 for x in range(image.width()) for y in range(image.height())
          if image.pixel(x, y) & 0xFFFFFF != 0xFFFFFF))
PYTHON
}

# check NAME STATUS WANT OUTDIR GDS ... passes when the script exits with
# STATUS and, for 0, writes each GDS's picture at its size in WANT ("W x H",
# one a file, separated by commas); for a failure WANT is text that the log
# must hold
check() {
    local name=$1 status=$2 want=$3 outdir=$4 log=$work/$1.log code source picture got sizes
    shift 4
    "$PYTHON_EXE" "$script" "$outdir" "$@" > "$log" 2>&1
    code=$?
    echo "  $name: exit $code, $(tail -n 1 "$log")"
    [ "$code" -eq "$status" ] || return 1
    if [ "$status" -ne 0 ]; then
        grep -qF -- "$want" "$log"
        return
    fi
    IFS=, read -ra sizes <<< "$want"
    [ ${#sizes[@]} -eq $# ] || return 1
    for source in "$@"; do
        picture=$outdir/picture_$(basename "$source" .gds).png
        got=$(size "$picture") || return 1
        echo "  $name: $(basename "$picture") is $got pixels"
        [ "$got" = "${sizes[0]# }" ] || return 1
        sizes=("${sizes[@]:1}")
    done
}

# SIZES
# A cell is drawn at 6 pixels per um with 2 um around it, so 30 x 12 um
# gives 204 x 96 pixels. Past 400 um on the longer side the scale drops to
# keep that side at 2400 pixels and a little over, 2400 / 401 per um here.
mkdir -p "$work/small" "$work/limit" "$work/wide" "$work/tall" "$work/both"
expect_pass small 0 "204 x 96" "$work/small" "$work/cases/small.gds"
expect_pass wide_at_limit 0 "2424 x 84" "$work/limit" "$work/cases/wide_at_limit.gds"
expect_pass wide_past 0 "2423 x 83" "$work/wide" "$work/cases/wide_past.gds"
expect_pass tall_past 0 "83 x 2423" "$work/tall" "$work/cases/tall_past.gds"

# A blank picture is no picture.
count=$(inked "$work/small/picture_small.png" 2>&1)
echo "  small: $count pixels not white"
if [[ $count =~ ^[0-9]+$ ]] && [ "$count" -gt 0 ]; then
    report pass small_inked
else
    report fail small_inked
fi

# Every file given is drawn, and a bad one among them still fails.
expect_pass two_files 0 "204 x 96, 96 x 204" "$work/both" "$work/cases/small.gds" "$work/cases/small_turned.gds"
expect_pass second_missing 2 "does not exist" "$work/both" "$work/cases/small.gds" "$work/cases/absent.gds"

# BAD INPUT
mkdir -p "$work/bad"
expect_pass missing_file 2 "does not exist" "$work/bad" "$work/cases/absent.gds"
head -c 200 "$work/cases/small.gds" > "$work/cases/garbled.gds"
expect_pass garbled_file 2 "cannot read" "$work/bad" "$work/cases/garbled.gds"
expect_pass empty_cell 2 "picture_empty is empty" "$work/bad" "$work/cases/empty.gds"
expect_pass two_tops 2 "has 2 top cells" "$work/bad" "$work/cases/two_tops.gds"
expect_pass missing_folder 2 "is not a folder" "$work/absent" "$work/cases/small.gds"
expect_pass no_file 2 "usage" "$work/bad"
if [ -z "$(ls -A "$work/bad")" ]; then
    report pass bad_wrote_nothing
else
    report fail "bad_wrote_nothing: $(ls "$work/bad")"
fi

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
