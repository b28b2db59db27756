#!/usr/bin/env bash
# Logic flow on asap7
#
# Runs the stock OpenROAD-flow-scripts flow in FLOW_HOME on every file in rtl/
# and leaves the run in build/flow/run, or in the folder given as first argument.
# Between the clock tree and global routing it repairs setup at the fast corner
# against that corner's own fb_clk period (flow/fast_repair.tcl).
set -euo pipefail

# Find the repository and the run folder
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow/run}" && cd "${1:-$root/build/flow/run}" && pwd)
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow (FLOW_HOME='${FLOW_HOME:-}')" >&2
  exit 1
fi

# Start from an empty run folder
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
echo "flow: running $FLOW_HOME on $root/rtl into $work"

# Run the flow's make alone
# A parallel make that starts this script passes its jobs on through
# MAKEFLAGS, and the flow's Makefile finds 2_1_floorplan.sdc only when its
# steps run in order, so a parallel run stops at the floorplan.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run one target of the flow in the run folder
export MONTILE_ROOT=$root
flow_make() {
  make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    LOG_DIR="$work/logs" \
    OBJECTS_DIR="$work/objects" \
    REPORTS_DIR="$work/reports" \
    RESULTS_DIR="$work/results" \
    "$@"
}

# Synthesise, place and build the clock tree
echo "flow: synthesis to clock tree"
flow_make cts

# Repair setup at the fast corner
echo "flow: setup repair at the fast corner"
flow_make run RUN_SCRIPT="$root/flow/fast_repair.tcl" RUN_LOG_NAME_STEM=4_2_fast_repair
grep -q "^fast repair: after the repair" "$work/logs/4_2_fast_repair.log" || {
  echo "flow: the fast corner's repair did not finish, see $work/logs/4_2_fast_repair.log" >&2
  exit 1
}

# Route and finish
echo "flow: routing and finishing"
flow_make finish
echo "flow: done, results in $work/results"
