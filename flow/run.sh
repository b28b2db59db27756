#!/usr/bin/env bash
# Logic flow on asap7
#
# Runs the stock OpenROAD-flow-scripts flow in FLOW_HOME on every file in rtl/
# and leaves the run in build/flow/run, or in the folder given as first argument.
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

# Run the flow to the routed, filled layout
export MONTILE_ROOT=$root
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  LOG_DIR="$work/logs" \
  OBJECTS_DIR="$work/objects" \
  REPORTS_DIR="$work/reports" \
  RESULTS_DIR="$work/results" \
  finish
echo "flow: done, results in $work/results"
