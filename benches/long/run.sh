#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

# STEP CHECK
# The efficiency bench at tstep 100 ns against 10 ns, on the schematic at tt.
bash tests/test_efficiency.sh --step

# The dead-time bench at tstep 100 ns against 10 ns, on the schematic at ff_hot.
bash tests/test_deadtime.sh --step

# The brown-out bench at tstep 100 ns against 10 ns, on the extracted channel
# at ff_hot and ss_cold.
bash tests/test_brownout.sh --step

# The detector's falling threshold against a staircase of held levels, on the
# schematic at five corners.
bash tests/test_detector_levels.sh

# CROSSINGS
# ss at 125 C and 4.5 V is the worst case for the switches' on-resistance.
signoff sim signoff/sustim.toml efficiency --corner ss_cold --at temp=125
signoff sim signoff/sustim.toml switching --corner ss_cold --at temp=125
signoff sim signoff/sustim.toml switching --corner ff_hot --at temp=-40

# The corners that the locked ones leave out, from signoff/crossings.toml.
for crossing in ss_hot ff_hot_low_vdd sf_cold sf_hot fs_cold fs_hot ff_cold ss_cold_rc_low ff_hot_rc_high; do
    nice signoff sim -j 4 signoff/crossings.toml efficiency switching powerup leakage detector \
        brownout brownout_hold idle stimulator_powerup --corner "$crossing" --out "build/crossings/$crossing"
done

# No one supply is the worst for every figure at sf and fs, so those corners
# also run at both ends of the range. The power-up bench holds VDDL at 0 and
# takes VDDH alone.
# skewed CROSSING VDDH VDDL runs the channel's benches at one crossing and supply
skewed() {
    local folder=build/crossings/supply/$1_$2
    nice signoff sim -j 4 signoff/crossings.toml efficiency switching leakage \
        --corner "$1" --at vdd="$2" --at vddl="$3" --out "$folder"
    nice signoff sim -j 4 signoff/crossings.toml powerup --corner "$1" --at vdd="$2" --out "${folder}_powerup"
    nice signoff sim -j 4 signoff/crossings.toml detector brownout brownout_hold \
        --corner "$1" --at vdd="$2" --at vddl="$3" --out "${folder}_detector"
}

for crossing in sf_cold sf_hot fs_cold fs_hot; do
    skewed "$crossing" 4.5 1.62
    skewed "$crossing" 5.5 1.98
done

# SHIFTERS
# The lowest VDDL at which each shifter of the leg follows POL, within the
# 50 ns that the brown-out bench allows and within 1 us, at every corner.
for crossing in tt ss_cold ff_hot ss_hot ff_hot_low_vdd sf_cold sf_hot fs_cold fs_hot ff_cold; do
    nice signoff sim -j 4 signoff/crossings.toml shifter --corner "$crossing" --out "build/long/shifter_$crossing"
    nice signoff sim -j 4 signoff/crossings.toml shifter --corner "$crossing" --at allowed=1e-6 \
        --out "build/long/shifter_1us_$crossing"
done

# COMPARATOR
# The offset bench at tstep 10 ns against 1 ns, on the layout at tt without
# mismatch. Then the row's 40 samples against 300 at each locked corner, 40
# at every crossing, and the operating point and decision sweeps everywhere.
# The fine sweep runs again at tstep 1 ns at the locked corners.
signoff sim signoff/crossings.toml offset --corner tt --samples 0 --out build/long/offset_step_10n
signoff sim signoff/crossings.toml offset --corner tt --samples 0 --at tstep=1n --out build/long/offset_step_1n
for corner in tt ss_cold ff_hot; do
    nice signoff sim signoff/crossings.toml offset --corner "$corner" --samples 300 \
        --out "build/long/offset_300_$corner"
done
for crossing in tt ss_cold ff_hot ss_hot ff_hot_low_vdd sf_cold sf_hot fs_cold fs_hot; do
    nice signoff sim signoff/crossings.toml comparator --corner "$crossing" --out "build/long/comparator_$crossing"
done
for corner in tt ss_cold ff_hot; do
    nice signoff sim signoff/crossings.toml comparator --corner "$corner" --at tstep=1n \
        --out "build/long/comparator_step_1n_$corner"
done
for crossing in ss_hot ff_hot_low_vdd sf_cold sf_hot fs_cold fs_hot ss_cold_rc_low ff_hot_rc_high; do
    nice signoff sim signoff/crossings.toml offset --corner "$crossing" --samples 40 \
        --out "build/crossings/offset_$crossing"
done

# DEAD TIME
# The bench reads the switches' junction currents under their schematic names,
# so it runs on cells/ with plain ngspice, each corner in its own folder.
source tests/bench_common.sh

# deadtime CORNER PROCESS TEMP VDDH VDDL prints the bench's figures at one corner
deadtime() {
    local folder=$PWD/build/long/deadtime_$1
    run_deck "$folder" benches/long/deadtime.sp "$PWD/cells/sustim_channel.spice" \
        ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $2" ".temp $3" ".param vdd=$4 vddl=$5"
    echo "deadtime at $1"
    grep -E '^[a-z0-9_]+ = ' "$folder/run.log"
}

deadtime tt tt 37 5 1.8
deadtime ss_cold ss -40 4.5 1.62
deadtime ff_hot ff 125 5.5 1.98
deadtime ss_hot ss 125 4.5 1.62

# STIMULATOR TIMING
# Twelve cycles on the extracted stimulator with the controller's N2 driven
# to 63, the length of a run under the flipped-sign fault, alone on one core.
taskset -c 0 signoff sim signoff/crossings.toml cycles --corner ss_cold --out build/long/cycles_ss_cold

# CALIBRATION STEP CHECK
# The calibration bench at ss_cold, load 3, against a 100 ns step, and against
# 100 ns with 1 ns controller edges and reltol 1e-3, all 12 cycles, at the
# phase-1 duties of rows vrest and vrest_duty_high.
for duty in 0.2 0.8; do
    signoff sim signoff/crossings.toml calibration --corner ss_cold --at load=3 --at duty=$duty \
        --out build/long/calibration_step_1u_$duty
    signoff sim signoff/crossings.toml calibration --corner ss_cold --at load=3 --at duty=$duty --at tstep=1e-7 \
        --out build/long/calibration_step_100n_$duty
    signoff sim signoff/crossings.toml calibration --corner ss_cold --at load=3 --at duty=$duty --at tstep=1e-7 \
        --at edge=1e-9 --at reltol=1e-3 --out build/long/calibration_step_default_$duty
done
