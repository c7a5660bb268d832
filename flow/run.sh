#!/usr/bin/env bash
# Sequencer through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
design=$root/flow/sequencer
results=$work/results/ihp-sg13g2/sequencer/base
reports=$work/reports/ihp-sg13g2/sequencer/base
log=$work/flow.log
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Start from an empty work folder
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime" \
  "$work"/timing_*.log "$log"
cd "$work"

# Keep the flow's image writer in the work folder
# It opens a Qt session, which otherwise makes its runtime folder in /tmp.
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime

# Run the flow a stage at a time
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! make --file="$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
      DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=2 \
      "$stage" >> "$log" 2>&1; then
    tail -n 40 "$log" >&2
    fail "$stage failed, see $log"
  fi
done

# Count the routing violations
# The report lists each violation left after the last iteration, and the
# route step's metrics give the same count.
drc_report=$reports/5_route_drc.rpt
route_metrics=$work/logs/ihp-sg13g2/sequencer/base/5_2_route.json
[ -f "$drc_report" ] || fail "no detailed-route DRC report"
[ -f "$results/6_final.odb" ] || fail "no final design"
violations=$(grep -c '^ *violation type' "$drc_report" || true)
counted=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$route_metrics") \
  || fail "no DRC count in $route_metrics"
[ "$violations" = "$counted" ] || fail "$drc_report lists $violations violations, the metrics $counted"
echo "route_violations = $violations"

# Time each corner on its own
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing at $corner"
  if ! TIMING_CORNER=$corner TIMING_RESULTS=$results TIMING_LIBERTY=$liberty \
      TIMING_SDC=$design/constraint.sdc \
      openroad -no_init -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
      > "$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    fail "timing at $corner failed, see $work/timing_$corner.log"
  fi
  for check in setup hold; do
    line=$(grep -E "^${check}_slack_${corner}_ns = -?[0-9]+\.[0-9]+$" "$work/timing_$corner.log") \
      || fail "no $check slack at $corner"
    echo "$line"
  done
done
