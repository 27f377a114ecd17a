#!/usr/bin/env bash
# ==============================================================================
# engine.sh   Icarus testbench of the calibration engine
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

work="${SIGNOFF_DIR:-build/engine}"
mkdir -p "$work"
log="$work/tb_hq_cal.log"

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

iverilog -g2012 -Wall -o "$work/tb_hq_cal.vvp" rtl/hq_cal.sv tests/engine/tb_hq_cal.sv
vvp -n "$work/tb_hq_cal.vvp" > "$log"

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

grep '^FAIL' "$log" || true
status=0
for name in failures reset_unknowns; do
    if ! grep -E "^$name = [0-9]+$" "$log"; then
        echo "engine.sh: the testbench printed no $name, see $log" >&2
        status=1
    fi
done
exit "$status"
