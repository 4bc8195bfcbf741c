# Shared by the bench tests, which source it after setting work.
passed=0
failed=0

# run_deck FOLDER DECK CHANNEL [LINE ...] runs DECK on the stand-in CHANNEL
# with extra lines before .end, and fails on any ngspice error or failed measure
run_deck() {
    local folder=$1 source=$2 channel=$3
    shift 3
    rm -rf "$folder"
    mkdir -p "$folder"
    printf 'set num_threads=1\nset numdgt=10\nset ngbehavior=hsa\n' > "$folder/.spiceinit"
    {
        echo "* $(basename "$(dirname "$folder")") test $(basename "$folder")"
        echo ".include $channel"
        tail -n +2 "$source" | grep -iv '^\.end *$'
        printf '%s\n' "$@"
        echo ".end"
    } > "$folder/run.sp"
    # A run that does not converge can loop for ever, so it is cut off and fails.
    (cd "$folder" && timeout 600 ngspice -b run.sp > run.log 2>&1) || return 1
    ! grep -qiE '^ *(error|fatal)|failed!' "$folder/run.log"
}

# run_cosim FOLDER DECK [LINE ...] runs DECK, which instantiates the
# controller model, with $ROOT replaced by the project, the model library
# taken from library and the wrapper from wrapper where the test sets it,
# and LINE added before .end; it fails on any ngspice error, failed measure
# or time-out. The caller empties FOLDER, which may hold the deck's inputs.
run_cosim() {
    local folder=$1 source=$2
    shift 2
    mkdir -p "$folder"
    printf 'set num_threads=1\n' > "$folder/.spiceinit"
    {
        sed -e "s|\$ROOT/build/model/stim_ctrl.so|$library|" \
            -e "s|\$ROOT/rtl/stim_ctrl.spice|${wrapper:-\$ROOT/rtl/stim_ctrl.spice}|" \
            -e "s|\$ROOT|$root|g" "$source" | grep -iv '^\.end *$'
        printf '%s\n' "$@"
        echo ".end"
    } > "$folder/run.sp"
    (cd "$folder" && timeout 600 nice ngspice -b run.sp > run.log 2>&1) || return 1
    ! grep -qiE '^ *(error|fatal)|failed!|cannot|could not|not found' "$folder/run.log"
}

# simulate CASE DECK CHANNEL [LINE ...] runs DECK in the test's own folder
# for CASE and prints the figures listed in names, or fails
simulate() {
    local folder=$work/$1 name
    shift
    run_deck "$folder" "$@" || return 1
    for name in $names; do
        figure "$folder" $name || return 1
    done
}

# figure FOLDER NAME prints the value printed as NAME = value, or fails
figure() {
    sed -n "s/^$2 = *\([-+.0-9eE]*\).*/\1/p" "$1/run.log" | grep .
}

report() {
    if [ "$1" = pass ]; then
        passed=$((passed + 1))
        echo "PASS $2"
    else
        failed=$((failed + 1))
        echo "FAIL $2"
    fi
}

# expect_pass and expect_fail call the test's own check with their arguments.
expect_pass() {
    if check "$@"; then report pass "$1"; else report fail "$1"; fi
}

expect_fail() {
    if check "$@"; then report fail "$1"; else report pass "$1"; fi
}
