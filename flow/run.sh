#!/usr/bin/env bash
# =============================================================================
#  run.sh                       OpenROAD flow of trim_sar, routed and timed
# =============================================================================
# The flow stops at finish.  Its lvs target is not run, because on this
# platform it compares nothing: it writes 'LVS not supported on this
# platform' into 6_lvs.lvsdb and exits 0.  Its drc target is not run either,
# because it reads the platform's minimal deck and not the kit's.  The routing
# is judged by the detailed router's own DRC report, the antenna check and
# the kit's KLayout DRC of the filled GDS, with every rule group of run_drc.py
# (main, density, extra and antenna).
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

# density fill
# The kit's fill macros fill inside a seal ring and take their metal
# distances from a dialog, so run-folder copies fill the die boundary (189/4)
# and take the distances below.  The kit's defaults (1.5 um on Metal1 and
# Metal2, 2.0 um above) leave Metal1 to Metal5 under the 35 % minimum of its
# density deck.
kit=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech
metal_distances=(0.8 0.5 0.6 1.0 1.0)
mkdir -p kit
macros=()
for area in ActGatP Metal TopMetal; do
  copy=$work/kit/sg13g2_filler_$area.lym
  sed 's/EdgeSeal\.holes/source.input(189, 4)/g' "$kit/macros/sg13g2_filler_$area.lym" > "$copy"
  if grep -q 'EdgeSeal\.holes' "$copy" || ! grep -q 'source\.input(189, 4)' "$copy"; then
    echo "flow: the fill region of $copy was not replaced" >&2
    exit 1
  fi
  macros+=("$copy")
done
for layer in 1 2 3 4 5; do
  distance=${metal_distances[layer - 1]}
  sed -i -E "s/('distance_m$layer' => )[0-9.]+/\1$distance/" "$work/kit/sg13g2_filler_Metal.lym"
  if ! grep -q "'distance_m$layer' => $distance,\?\$" "$work/kit/sg13g2_filler_Metal.lym"; then
    echo "flow: the Metal$layer fill distance was not set" >&2
    exit 1
  fi
done
if ! klayout -b -r "$root/flow/fill.py" -rd macros="${macros[*]}" -rd output="$work/trim_sar.gds" \
       "$results/6_final.gds" > fill.log 2>&1; then
  tail -n 20 fill.log
  echo "flow: the density fill failed, log in $work/fill.log" >&2
  exit 1
fi

# kit DRC
# run_drc.py imports KLayout's Python module, which the CI's venv lacks, so it
# runs under PYTHON_EXE as the layout picture does.  It runs the main deck,
# density, the extra rules and the antenna deck one after the other.
# --density_thr sets the threads of every deck and defaults to all cores.  It
# exits 1 on violations as on errors, so the merged report and the density
# log decide.
python=${PYTHON_EXE:-python3}
if ! "$python" -c 'import klayout.db' 2> /dev/null; then
  echo "flow: $python has no KLayout module, set PYTHON_EXE" >&2
  exit 1
fi
drc=$work/drc
status=0
"$python" "$kit/drc/run_drc.py" --path="$work/trim_sar.gds" --topcell=trim_sar --run_dir="$drc" \
  --mp=1 --density_thr=1 --antenna > drc.log 2>&1 || status=$?
if [ "$status" -gt 1 ] || [ ! -s "$drc/trim_sar_trim_sar_full.lyrdb" ] \
   || ! grep -q 'density table completed' "$drc/trim_sar_trim_sar_density.log"; then
  tail -n 20 drc.log
  echo "flow: the KLayout DRC did not finish, log in $work/drc.log" >&2
  exit 1
fi

cd "$root"
python3 -m model.flow_figures "$reports/5_route_drc.rpt" "$work/slack.log" \
  "$drc/trim_sar_trim_sar_full.lyrdb"
