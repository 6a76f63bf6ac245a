#!/usr/bin/env bash
set -euo pipefail

# Each AC analysis solves its own operating point, and from ngspice's own start that takes gmin
# stepping, thousands of iterations a point. A transient staircase through every code gives a
# state close to each code's operating point, and each code then runs in its own ngspice process
# with that state as nodesets, from which Newton converges directly. The two ranges run side by
# side, each on one thread in its own folder.
source benches/run_folder.sh

# KLU can't place a nodeset on a node that only ideal sources and inductors touch.
SKIP_NODES="vcode vrange vpa_stack"

code_deck() {
  local folder=$1 rangebit=$2 code=$3
  {
    sed -n 1p benches/stability.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param rangebit = $rangebit seeding = 0 fromcode = $code tocode = $code"
    echo ".include nodeset_$code.spice"
    sed 1d benches/stability.sp
  } > "$folder/code$code.sp"
}

run_range() {
  local rangebit=$1
  local folder="$SIGNOFF_DIR/range$rangebit"
  prepare_run "$folder" benches/stability.sp ".param rangebit = $rangebit seeding = 1 fromcode = 0 tocode = -1"
  (cd "$folder" && ngspice -b run.sp > seed.log 2>&1) || return 1
  python3 benches/nodeset.py "$folder/seed.raw" "$folder" $SKIP_NODES || return 1
  local code
  for code in $(seq 0 63); do
    code_deck "$folder" "$rangebit" "$code"
    (cd "$folder" && ngspice -b "code$code.sp" > "code$code.log" 2>&1) || return 1
  done

  # One log a range, in code order, for the post-processing.
  for code in $(seq 0 63); do
    cat "$folder/code$code.log"
  done > "$folder/run.log"
}

pids=()
for rangebit in 0 1; do
  run_range "$rangebit" &
  pids+=($!)
done

# WAIT FOR BOTH
status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
for log in "$SIGNOFF_DIR"/range[01]/seed.log "$SIGNOFF_DIR"/range[01]/run.log; do
  if [ ! -f "$log" ]; then
    echo "stability: $log is missing" >&2
    status=1
  elif grep -q '^Error' "$log"; then
    grep '^Error' "$log" | head -5 >&2
    status=1
  fi
done
if [ "$status" -ne 0 ]; then
  echo "stability: an ngspice run failed" >&2
  exit 1
fi

python3 benches/measure.py stability
