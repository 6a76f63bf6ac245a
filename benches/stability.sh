#!/usr/bin/env bash
set -euo pipefail

# Each AC analysis solves its own operating point, which dominates the run, so the two ranges
# run as two ngspice processes side by side, each on one thread in its own folder.
source benches/run_folder.sh

pids=()
for rangebit in 0 1; do
  folder="$SIGNOFF_DIR/range$rangebit"
  prepare_run "$folder" benches/stability.sp ".param rangebit = $rangebit"
  (cd "$folder" && ngspice -b run.sp > run.log 2>&1) &
  pids+=($!)
done

# WAIT FOR BOTH
status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
for rangebit in 0 1; do
  if grep -q '^Error' "$SIGNOFF_DIR/range$rangebit/run.log"; then
    grep '^Error' "$SIGNOFF_DIR/range$rangebit/run.log" | head -5 >&2
    status=1
  fi
done
if [ "$status" -ne 0 ]; then
  echo "stability: an ngspice run failed" >&2
  exit 1
fi

python3 benches/measure.py stability
