#!/usr/bin/env bash
# Tracker bench and reset test
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
  OUT=$(cd "$SIGNOFF_DIR" && pwd)/logic
else
  OUT=$ROOT/build/logic
fi
SEED=1
cd "$ROOT"

# Start from an empty work folder
rm -rf "$OUT"
mkdir -p "$OUT"
echo "logic: work folder $OUT"

# Print the one figure that a log gives, or fail
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
  if [[ $(printf '%s\n' "$lines" | grep -c .) -ne 1 ]]; then
    echo "logic: $log gives no single $name" >&2
    exit 1
  fi
  echo "$lines"
}

# Collect the sources
MODEL_FILES=(model/*.sv)
BENCH_FILES=(tb/tracker_bench.sv tb/tracker_reference.sv rtl/tracker.sv "${MODEL_FILES[@]}")
for file in "${BENCH_FILES[@]}" tb/tracker_reset.sv model/channel_model.sv model/gain_stage.sv; do
  [[ -f "$file" ]] || { echo "logic: $file is missing" >&2; exit 1; }
done

# Build the bench with Verilator
echo "logic: building the bench with Verilator"
verilator --binary --timing --timescale 1ns/1ps -Wno-fatal -j 2 --top-module tracker_bench \
  -GSEED=$SEED -Mdir "$OUT/bench" "${BENCH_FILES[@]}" > "$OUT/bench_build.log" 2>&1 || {
  tail -n 30 "$OUT/bench_build.log" >&2
  echo "logic: the bench did not build" >&2
  exit 1
}

# Run the bench
echo "logic: running the bench"
"$OUT/bench/Vtracker_bench" +verilator+seed+$SEED > "$OUT/bench.log" 2>&1 || {
  tail -n 30 "$OUT/bench.log" >&2
  echo "logic: the bench stopped with an error" >&2
  exit 1
}
grep '^logic:' "$OUT/bench.log" || true
failures=$(figure failures "$OUT/bench.log")

# Build and run the reset test with Icarus
echo "logic: running the reset test with Icarus"
iverilog -g2012 -Wall -o "$OUT/reset.vvp" -s tracker_reset -P tracker_reset.SEED=$SEED \
  tb/tracker_reset.sv rtl/tracker.sv > "$OUT/reset_build.log" 2>&1 || {
  tail -n 30 "$OUT/reset_build.log" >&2
  echo "logic: the reset test did not build" >&2
  exit 1
}
vvp -n "$OUT/reset.vvp" > "$OUT/reset.log" 2>&1 || {
  tail -n 30 "$OUT/reset.log" >&2
  echo "logic: the reset test stopped with an error" >&2
  exit 1
}
grep '^reset:' "$OUT/reset.log" || true
reset_unknowns=$(figure reset_unknowns "$OUT/reset.log")

echo "$failures"
echo "$reset_unknowns"
