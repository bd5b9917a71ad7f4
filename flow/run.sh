#!/usr/bin/env bash
# Stock flow for pll_ctrl
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"

# start from nothing, so every run is fresh
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# run synthesis to the filled, routed layout on two threads
echo "flow: pll_ctrl in $work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish
echo "flow: done"
