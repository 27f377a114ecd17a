#!/usr/bin/env bash
# ==============================================================================
# flow.sh   Calibration engine from RTL to routed layout
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

root="$PWD"
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
        WORK_HOME="$work" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow.sh: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/flow/figures.py" "$work"
