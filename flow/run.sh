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

# KLAYOUT DRC OF THE ROUTED GDS
gds="$work/results/sky130hd/wta_decode/base/6_final.gds"
mkdir -p "$work/drc"
if ! klayout -b -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" -rd input="$gds" \
        -rd report="$work/drc/6_final.lyrdb" -rd top_cell=wta_decode -rd topcell=wta_decode \
        -rd thr=1 -rd threads=1 -rd feol=1 -rd beol=1 -rd offgrid=1 > "$work/drc/klayout.log" 2>&1; then
    tail -20 "$work/drc/klayout.log" >&2
    echo "error: KLayout's DRC of $gds failed, log in $work/drc/klayout.log" >&2
    exit 1
fi

python3 "$root/flow/figures.py" "$work"
