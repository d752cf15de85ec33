#!/usr/bin/env bash
# ==========================================================================
# run.sh : logic from RTL to routed layout with ORFS
# ==========================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}

: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds sky130A}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    ULLFRACN_ROOT="$root" "${@:-finish}"
