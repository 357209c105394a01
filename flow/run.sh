#!/bin/bash
# Trim register through the ORFS flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/trim_register/base
reports=$work/reports/ihp-sg13g2/trim_register/base

# Check the tools
for tool in yosys openroad klayout; do
  command -v $tool >/dev/null || { echo "flow: $tool not found"; exit 1; }
done
test -n "${FLOW_HOME:-}" || { echo "flow: FLOW_HOME is not set"; exit 1; }
test -d "$FLOW_HOME/platforms/ihp-sg13g2" || { echo "flow: no ihp-sg13g2 platform under $FLOW_HOME"; exit 1; }

# Hold the work folder while the flow runs
mkdir -p "$work"
exec 9>"$work/.lock"
flock -n 9 || { echo "flow: another flow is running in $work"; exit 1; }

# Start from an empty work folder, because ORFS does not rerun a step when only
# the SDC or the configuration has changed
rm -rf "$work"/{results,logs,reports,objects} "$work"/slack_*.rpt

# Synthesise, place, route and stream out on two cores
echo "flow: ORFS from RTL to GDS, log in build/flow/flow.log"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "flow: ORFS failed"
  exit 1
fi

# Time the routed register with one corner loaded at a time
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  case $corner in
    slow) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CORNER_LIBERTY=$liberty RESULTS_DIR=$results REPORTS_DIR=$reports \
    openroad -no_init -no_splash -exit -threads 2 "$root/flow/report_slack.tcl" \
    >"$work/slack_$corner.rpt" 2>&1 || { tail -n 20 "$work/slack_$corner.rpt"; exit 1; }
done

echo "flow: routed GDS in ${results#$root/}/6_final.gds"
