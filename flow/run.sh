#!/usr/bin/env bash
# sylrosc trim logic through the stock OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${1:-$root/build/flow}"

# check the tools and the kit
: "${FLOW_HOME:?FLOW_HOME is not set: point it at OpenROAD-flow-scripts flow/}"
: "${PDK_ROOT:?PDK_ROOT is not set: point it at the folder that holds sky130A}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no OpenROAD flow under FLOW_HOME=$FLOW_HOME" >&2; exit 2; }
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || { echo "flow: PDK_ROOT=$PDK_ROOT holds no sky130A kit" >&2; exit 2; }

# run from synthesis to the routed, filled layout in its own folder, from scratch
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
echo "flow: sylrosc_trim on sky130hd in $work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" SYLROSC_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 \
  || { echo "flow: the flow failed, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }
echo "flow: done, $(grep -c . "$work/flow.log") log lines"
