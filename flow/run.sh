#!/usr/bin/env bash
# =============================================================================
#  run.sh                       OpenROAD flow of trim_sar, routed and timed
# =============================================================================
# The flow stops at finish.  Its lvs target is not run, because on this
# platform it compares nothing: it writes 'LVS not supported on this
# platform' into 6_lvs.lvsdb and exits 0.  The routing is judged by the
# detailed router's own DRC report and the antenna check.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# place and route
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
       WORK_HOME="$work" PROJECT_ROOT="$root" NUM_CORES=1 finish > flow.log 2>&1; then
  tail -n 40 flow.log
  echo "flow: ORFS stopped, log in $work/flow.log" >&2
  exit 1
fi

# slack at both corners
if ! RESULTS_DIR="$results" PROJECT_ROOT="$root" \
     SLOW_LIB_FILES="$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
     FAST_LIB_FILES="$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib" \
     openroad -no_init -threads 1 -exit "$root/flow/slack.tcl" > slack.log 2>&1; then
  tail -n 20 slack.log
  echo "flow: the slack report failed, log in $work/slack.log" >&2
  exit 1
fi

cd "$root"
python3 -m model.flow_figures "$reports/5_route_drc.rpt" "$work/slack.log"
