#!/usr/bin/env bash
# Tracker layout flow
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  OUT=$(cd "$SIGNOFF_DIR" && pwd)/flow
else
  OUT=$ROOT/build/flow
fi
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT
CORES=${NUM_CORES:-2}
KIT_LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
PLATFORM_DIR=$FLOW_HOME/platforms/sky130hd

# Start from an empty work folder
rm -rf "$OUT"
mkdir -p "$OUT"
echo "flow: work folder $OUT, $CORES cores"

# Run the stock flow from synthesis to the final report
echo "flow: synthesis to final report"
make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$OUT" \
  NUM_CORES="$CORES" finish > "$OUT/flow.log" 2>&1 || {
  tail -n 40 "$OUT/flow.log" >&2
  echo "flow: the stock flow failed, see $OUT/flow.log" >&2
  exit 1
}
RESULTS=$OUT/results/sky130hd/tracker/base
REPORTS=$OUT/reports/sky130hd/tracker/base
LOGS=$OUT/logs/sky130hd/tracker/base
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef"; do
  [[ -s "$file" ]] || { echo "flow: $file is missing" >&2; exit 1; }
done
echo "flow: routed, $(grep -c ' sky130_fd_sc_hd__' "$RESULTS/6_final.v" || true) cell instances"

# Time the routed layout at four corners, one Liberty at a time
export TECH_LEF=$PLATFORM_DIR/lef/sky130_fd_sc_hd.tlef
export SC_LEF=$PLATFORM_DIR/lef/sky130_fd_sc_hd_merged.lef
export FINAL_ODB=$RESULTS/6_final.odb
export FINAL_SPEF=$RESULTS/6_final.spef
export TIMING_SDC=$ROOT/flow/tracker.sdc
timing_logs=()
for corner in slow:ss_n40C_1v60 slow_hot:ss_100C_1v60 fast:ff_100C_1v95 fast_cold:ff_n40C_1v95; do
  name=${corner%%:*}
  export TIMING_CORNER=$name
  export TIMING_LIB=$KIT_LIB_DIR/sky130_fd_sc_hd__${corner#*:}.lib
  export ANTENNA_REPORT=$OUT/antenna_$name.rpt
  echo "flow: timing at $name"
  openroad -no_init -no_splash -exit "$ROOT/flow/timing.tcl" > "$OUT/timing_$name.log" 2>&1 || {
    tail -n 20 "$OUT/timing_$name.log" >&2
    echo "flow: timing at $name failed" >&2
    exit 1
  }
  timing_logs+=("$OUT/timing_$name.log")
done

# Turn the reports into figures
python3 "$ROOT/scripts/flow_report.py" \
  --drc "$REPORTS/5_route_drc.rpt" --route-log "$LOGS/5_2_route.log" \
  --antenna "$OUT/timing_slow.log" "${timing_logs[@]}"
