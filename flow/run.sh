#!/bin/sh
# am_seq: RTL to routed layout in the kit's OpenROAD-flow-scripts, then its figures
# Usage: flow/run.sh  (from the project's root; run folder build/flow)
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# a clean run folder and an empty home
rm -rf "$work"
mkdir -p "$work/home"
export HOME="$work/home"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    finish drc > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "flow: make failed" >&2; exit 1; }

# slack at each corner, antennas and electrical limits on the routed block
AM_RESULTS="$work/results/ihp-sg13g2/am_seq/base" AM_SDC="$root/flow/constraint.sdc" \
PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
    openroad -exit -no_init -threads 1 "$root/flow/sta.tcl" > "$work/sta.log" 2>&1 \
    || { tail -20 "$work/sta.log"; echo "flow: sta failed" >&2; exit 1; }

# routing DRC, KLayout DRC, cells, the figures
python3 "$root/flow/figures.py" "$work"
