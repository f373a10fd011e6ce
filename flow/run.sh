#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  encoder through the stock OpenROAD flow, STA at both corners
# ---------------------------------------------------------------------------
# usage: flow/run.sh [RUN_FOLDER]   (default: $SIGNOFF_DIR, else build/flow)
# Runs $FLOW_HOME's flow (sky130hd) from a clean RUN_FOLDER/orfs with
# flow/config.mk, times the routed result with flow/sta.tcl and prints the
# figures of measure/flow.py. The flow works in RUN_FOLDER, never in
# $FLOW_HOME. Exits non-zero with no figure if any step or report fails.
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
run="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$run"
run="$(cd "$run" && pwd)"
rm -rf "$run/orfs"
cd "$run"

# The stock flow's stages must run in order: a parent's -j is not passed on.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" ENCODER_ROOT="$root" \
        WORK_HOME="$run/orfs" finish > flow.log 2>&1; then
    tail -20 flow.log
    echo "flow failed: $run/flow.log" >&2
    exit 1
fi

# One STA session a corner, as sign-off times it.
results="$run/orfs/results/sky130hd/encoder/base"
rm -f sta.log
for corner in slow fast tt; do
    if ! STA_CORNER=$corner ENCODER_ROOT="$root" RESULTS="$results" \
            openroad -no_init -threads 2 -exit "$root/flow/sta.tcl" >> sta.log 2>&1; then
        tail -20 sta.log
        echo "STA failed at $corner: $run/sta.log" >&2
        exit 1
    fi
done

cd "$root"
python3 -m measure.flow "$run"
