#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

# the time-out only guards a hung tool
if ! timeout 1800 make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" finish > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "flow: the flow failed, see $work/flow.log" >&2
  exit 1
fi

export FLOW_RESULTS="$work/results/sky130hd/arosc_sequencer/base"
export FLOW_LOGS="$work/logs/sky130hd/arosc_sequencer/base"
export FLOW_SDC="$root/flow/constraint.sdc"
export FLOW_LIBERTY="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
if ! timeout 600 openroad -no_init -no_splash -exit "$root/flow/report.tcl" > report.log 2>&1; then
  tail -n 40 report.log >&2
  echo "flow: the timing report failed, see $work/report.log" >&2
  exit 1
fi
grep -E "^[a-z_]+ = " report.log
