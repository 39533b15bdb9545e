#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
threads=${FLOW_THREADS:-2}

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# The folder is emptied first, so the figures can only come from this run's own reports.
rm -rf "$work"
mkdir -p "$work"

start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$threads" > "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2
    echo "error: the flow failed, log in $work/flow.log" >&2
    exit 1
fi
echo "flow wall time $(( $(date +%s) - start )) s" >&2

python3 "$root/flow/figures.py" "$work"
