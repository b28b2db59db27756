#!/usr/bin/env bash
# Logic flow from routing
#
# Routes the logic again from the pre-route database of an earlier
# run of flow/run.sh (its results/4_cts.odb and 4_cts.sdc, after the fast
# corner's repair), with the flow settings of this tree. Usage:
#   flow/reroute.sh SOURCE_RUN [RUN_FOLDER]
# The new run goes to build/flow/reroute unless a folder is given.
set -euo pipefail

# Find the repository, the earlier run and the new run folder
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [ $# -lt 1 ]; then
  echo "flow: usage: flow/reroute.sh SOURCE_RUN [RUN_FOLDER]" >&2
  exit 1
fi
source=$1
for name in 4_cts.odb 4_cts.sdc; do
  if [ ! -f "$source/results/$name" ]; then
    echo "flow: the pre-route database $source/results/$name is missing" >&2
    exit 1
  fi
done
work=$(mkdir -p "${2:-$root/build/flow/reroute}" && cd "${2:-$root/build/flow/reroute}" && pwd)
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "flow: FLOW_HOME does not hold the OpenROAD flow (FLOW_HOME='${FLOW_HOME:-}')" >&2
  exit 1
fi

# Start from the earlier run's pre-route database alone
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
mkdir -p "$work/results"
cp "$source/results/4_cts.odb" "$source/results/4_cts.sdc" "$work/results/"
echo "flow: routing again from $source/results/4_cts.odb into $work"

# Run the flow's make alone
# A parallel make that starts this script passes its jobs on through
# MAKEFLAGS, and the flow's Makefile finds 2_1_floorplan.sdc only when its
# steps run in order, so a parallel run stops at the floorplan.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Route without remaking the earlier steps
# Stop after detailed routing, since the router's report and log hold all
# that the rerun counts, and fill, merge and the final report add minutes.
# Give the router every thread of the machine, since the rerun serves the
# planted layout fault, which sign-off runs after its benches have ended.
export MONTILE_ROOT=$root
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" \
  NUM_CORES="$(nproc)" \
  WORK_HOME="$work" \
  LOG_DIR="$work/logs" \
  OBJECTS_DIR="$work/objects" \
  REPORTS_DIR="$work/reports" \
  RESULTS_DIR="$work/results" \
  do-route
echo "flow: done, results in $work/results"
