#!/usr/bin/env bash
set -euo pipefail

# Each AC analysis solves its own operating point, which dominates the run, so the two ranges
# run as two ngspice processes side by side, each on one thread in its own folder.
root=$(pwd)
pids=()
for rangebit in 0 1; do
  folder="$SIGNOFF_DIR/range$rangebit"
  rm -rf "$folder"
  mkdir -p "$folder"

  # SPICE SETUP
  cat > "$folder/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( \$sourcepath '$root' )
INIT

  # DECK
  {
    sed -n 1p benches/stability.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param rangebit = $rangebit"
    sed 1d benches/stability.sp
  } > "$folder/run.sp"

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
