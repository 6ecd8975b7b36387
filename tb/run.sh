#!/usr/bin/env bash
# =============================================================================
#  run.sh                       trim_sar bench and reset test in Icarus
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/logic
mkdir -p "$work"
cd "$root"

# compile and run
iverilog -g2012 -o "$work/bench.vvp" tb/trim_sar_tb.sv rtl/trim_sar.sv
iverilog -g2012 -o "$work/reset.vvp" tb/trim_sar_reset_tb.sv rtl/trim_sar.sv
vvp -n "$work/bench.vvp" > "$work/bench.log"
vvp -n "$work/reset.vvp" > "$work/reset.log"

# figures
# Each log must end its run with exactly one figure line; anything else
# means the run stopped early.
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" != 1 ]; then
    echo "logic: no single '$name' line in $log" >&2
    exit 1
  fi
  printf '%s\n' "$lines"
}

grep -E '^FAIL ' "$work/bench.log" | head -n 50 || true
grep -E '^case ' "$work/reset.log" || true
figure searches "$work/bench.log"
figure failures "$work/bench.log"
figure unknown_outputs "$work/reset.log"
