#!/usr/bin/env bash
# ------------------------------------------------------------------
# run.sh : sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh OUTPUT_FOLDER" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
output=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at ORFS flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export PDK_ROOT

# fresh run on two threads
rm -rf "$output/logs" "$output/objects" "$output/reports" "$output/results"

start=$(date +%s)
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    DOMIRA_ROOT="$root" \
    WORK_HOME="$output" \
    NUM_CORES=2 \
    finish > "$output/flow.log" 2>&1 || {
        tail -n 40 "$output/flow.log" >&2
        exit 1
    }
echo "flow_seconds $(( $(date +%s) - start ))" > "$output/flow_time.txt"
