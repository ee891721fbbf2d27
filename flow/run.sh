#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$flow/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Start from nothing, so that no earlier result is reported.
rm -rf "$work"
mkdir -p "$work/report"
cd "$work"

# RTL TO ROUTED GDS
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the ORFS flow failed, see $work/flow.log" >&2
  exit 1
fi

# ROUTED TIMING
results=$work/results/sky130hd/bretrim_decoder/base
export FLOW_RESULTS=$results FLOW_REPORT=$work/report FLOW_SDC=$flow/bretrim_decoder.sdc
for name in SLOW_LIB_FILES FAST_LIB_FILES; do
  value=$("${orfs[@]}" --no-print-directory "print-$name" | sed -n "s/^$name: //p")
  [ -n "$value" ] || { echo "flow: $name is empty in flow/config.mk" >&2; exit 1; }
  export "$name=$value"
done
if ! openroad -no_init -threads 2 -exit "$flow/report.tcl" >"$work/report/session.rpt" 2>&1; then
  tail -n 30 "$work/report/session.rpt" >&2
  echo "flow: the timing session failed, see $work/report/session.rpt" >&2
  exit 1
fi

# FIGURES
cd "$root"
exec python3 -m flow.flow_report --report "$work/report" --results "$results" \
  --route-log "$work/logs/sky130hd/bretrim_decoder/base/5_2_route.log" \
  --drc "$work/reports/sky130hd/bretrim_decoder/base/5_route_drc.rpt"
