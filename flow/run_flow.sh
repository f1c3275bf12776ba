#!/usr/bin/env bash
# ============================================================================
# run_flow.sh  rect_cal through the stock flow, with its figures
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}/orfs
results=$work/results/sky130hd/rect_cal/base
logs=$work/logs/sky130hd/rect_cal/base
lib_dir=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "run_flow.sh: $*" >&2
  exit 1
}

# A figure is the number after "name =" on exactly one line of a log
figure() {
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no single value of $1 in $2"
  echo "$value"
}

# ---------------------------------------------------------------------------
# Stock flow
# ---------------------------------------------------------------------------

[ -d "${FLOW_HOME:?FLOW_HOME is not set}" ] || fail "no flow at $FLOW_HOME"
for tool in make yosys openroad klayout python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done

rm -rf "$work"
mkdir -p "$work"

# Synthesis to routing, fill and the final report. The flow's own LVS target
# fails as installed and is not run, so no LVS of this block is made here.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$(nproc)" finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "the stock flow failed (log in $work/flow.log)"
}
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow left no $file"
done

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])
' "$logs/5_2_route.json") || fail "no detailed-route violation count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "unreadable violation count: $violations"

# Slack at the slow and fast views, power and cells at the typical one
declare -A libs=(
  [slow]=sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib
  [typical]=sky130_fd_sc_hd__tt_025C_1v80.lib
)
for corner in slow fast typical; do
  REPORT_LIB="$lib_dir/${libs[$corner]}" RESULTS="$results" FLOW_DIR="$root/flow" \
    openroad -no_init -exit "$root/flow/report.tcl" > "$work/report_$corner.log" 2>&1 ||
    fail "the $corner report failed (log in $work/report_$corner.log)"
done

setup_slow=$(figure setup_slack_ns "$work/report_slow.log")
setup_fast=$(figure setup_slack_ns "$work/report_fast.log")
hold_slow=$(figure hold_slack_ns "$work/report_slow.log")
hold_fast=$(figure hold_slack_ns "$work/report_fast.log")
power=$(figure logic_power_uw "$work/report_typical.log")
cells=$(figure cells "$work/report_typical.log")

# An endpoint-free corner reads as a huge slack, which is no result
for slack in "$setup_slow" "$setup_fast" "$hold_slow" "$hold_fast"; do
  awk -v s="$slack" 'BEGIN { exit !(s > -1000 && s < 1000) }' || fail "slack $slack is no timed path"
done

worst() {
  awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b ? a : b) }'
}

echo "route_violations = $violations"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
echo "logic_power_uw = $power"
echo "cells = $cells"
