#!/usr/bin/env bash
# INGRA logic flow
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
work=${1:-${FLOW_WORK:-$root/build/flow}}

: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Run the flow from the work folder
# The flow leaves scratch files in the folder it runs in. It stops at finish,
# because its lvs target fails as installed.
cd "$work"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    NUM_CORES=2 finish

# Time the routed design at the slow and fast corners
make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" \
    NUM_CORES=2 run RUN_SCRIPT="$flow_dir/corners.tcl" RUN_LOG_NAME_STEM=7_corners
