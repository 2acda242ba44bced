#!/usr/bin/env bash
# Physical flow of tune_ctrl
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"

# Check the tools before starting
[ -f "$flow_home/Makefile" ] || { echo "flow: no OpenROAD flow at $flow_home"; exit 1; }
for tool in yosys openroad klayout; do
    command -v "$tool" > /dev/null || { echo "flow: missing tool $tool"; exit 1; }
done

# Start from an empty work folder, so no stage of an earlier run is reused
rm -rf "$work"
mkdir -p "$work"

# Run every stage to the final report
echo "flow: tune_ctrl into $work"
start=$(date +%s)
if ! make -C "$flow_home" --no-print-directory FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: failed after $(( $(date +%s) - start )) s, see $work/flow.log"
    exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"
