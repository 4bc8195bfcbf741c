#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/../.."

# STEP CHECK
# The efficiency bench at tstep 100 ns against 10 ns, on the schematic at tt.
bash tests/test_efficiency.sh --step

# CROSSINGS
# ss at 125 C and 4.5 V is the worst case for the switches' on-resistance.
signoff sim signoff/sustim.toml efficiency --corner ss_cold --at temp=125
signoff sim signoff/sustim.toml switching --corner ss_cold --at temp=125
signoff sim signoff/sustim.toml switching --corner ff_hot --at temp=-40
