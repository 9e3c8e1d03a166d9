#!/usr/bin/env bash
# usage: flow/run.sh [WORK_FOLDER]   the logic from rtl/ to a routed block in WORK_FOLDER (build/flow)
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
threads=${FLOW_THREADS:-3}

# a run starts clean, so no stage is taken from an earlier one
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$threads" finish

# area of each module, for the logic document
results="$work/results/ihp-sg13g2/nelquo_logic/base"
reports="$work/reports/ihp-sg13g2/nelquo_logic/base"
RESULTS_DIR="$results" REPORTS_DIR="$reports" \
  AREA_LIBERTY="$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib" \
  yosys -q -c "$root/flow/area.tcl" > "$work/area.log"
