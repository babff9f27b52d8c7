#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
flow_home="${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
test -f "$flow_home/Makefile" || { echo "flow: no ORFS Makefile under $flow_home" >&2; exit 1; }
test -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" || { echo "flow: no ihp-sg13g2 under PDK_ROOT" >&2; exit 1; }
for tool in yosys openroad make python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 1; }
done

# RUN FOLDER
# Everything the flow writes goes here, never into FLOW_HOME.
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work="$(cd "$SIGNOFF_DIR" && pwd)/flow"
else
  work="$root/build/flow"
fi
rm -rf "$work"
mkdir -p "$work"
# The final report's picture step opens a Qt session, which wants a private runtime folder.
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR="$work/runtime"
threads="${FLOW_THREADS:-2}"
results="$work/results/ihp-sg13g2/cal_sar/base"
reports="$work/reports/ihp-sg13g2/cal_sar/base"

# STOCK FLOW
# Stops at the final report: the flow's own LVS target fails as installed.
start=$(date +%s)
if ! (cd "$work" && make -f "$flow_home/Makefile" \
      FLOW_HOME="$flow_home" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk" \
      NUM_CORES="$threads" finish > "$work/flow.log" 2>&1); then
  echo "flow: ORFS stopped, last lines of $work/flow.log:" >&2
  tail -n 30 "$work/flow.log" >&2
  exit 1
fi

# A name in the SDC that matches nothing is only a warning to the flow.
if grep -E "WARNING STA-[0-9]+\].* not found" "$work/flow.log" >&2; then
  echo "flow: the SDC names objects that cal_sar does not have" >&2
  exit 1
fi

# TIMING ONE CORNER AT A TIME
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
for corner in slow fast; do
  case $corner in
    slow) liberty="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib" ;;
    fast) liberty="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" ;;
  esac
  if ! CORNER="$corner" LIBERTY="$liberty" ODB="$results/6_final.odb" SDC="$results/6_final.sdc" \
       SPEF="$results/6_final.spef" REPORT="$reports/7_timing_$corner.rpt" \
       openroad -no_init -no_splash -exit -threads 1 "$root/flow/corner_timing.tcl" \
       > "$work/7_timing_$corner.log" 2>&1; then
    echo "flow: timing at the $corner corner failed, see $work/7_timing_$corner.log" >&2
    tail -n 20 "$work/7_timing_$corner.log" >&2
    exit 1
  fi
done
echo "flow: $(( $(date +%s) - start )) s wall with $threads threads, run folder $work" >&2

# FIGURES
python3 "$root/flow/report.py" "$work"
