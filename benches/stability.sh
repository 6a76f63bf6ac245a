#!/usr/bin/env bash
set -euo pipefail

# Each AC analysis solves its own operating point, and from ngspice's own start that takes gmin
# stepping, thousands of iterations a point. A transient staircase through every code gives a
# state close to each code's operating point, and each code then starts from that state as
# nodesets, from which Newton converges directly. One ngspice process runs every code of a range,
# resetting the circuit with each code's nodesets, because loading the circuit anew took twice as
# long as a code's four analyses. The two ranges run side by side, each on one thread in its own
# folder.
source benches/run_folder.sh

# KLU can't place a nodeset on a node that only ideal sources and inductors touch.
SKIP_NODES="vcode vrange vpa_stack"

# The circuit of the testbench with the staircase as its control section.
staircase_deck() {
  sed -n '1,/^\.control/p' benches/stability.sp | sed '$d'
  cat <<'CONTROL'
.control
* Output every 0.5 us, so the last point of each code lands at its end.
option interp
tran 0.5u $&staircase_end 0 0.1u
write seed.raw
.endc
.end
CONTROL
}

run_range() {
  local rangebit=$1
  local folder="$SIGNOFF_DIR/range$rangebit"

  # STAIRCASE
  staircase_deck > "$SIGNOFF_DIR/staircase$rangebit.sp"
  prepare_run "$folder" "$SIGNOFF_DIR/staircase$rangebit.sp" ".param rangebit = $rangebit"
  mv "$folder/run.sp" "$folder/seed.sp"
  (cd "$folder" && ngspice -b seed.sp > seed.log 2>&1) || return 1
  python3 benches/nodeset.py "$folder/seed.raw" "$folder" $SKIP_NODES || return 1

  # EVERY CODE
  {
    sed -n 1p benches/stability.sp
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".param rangebit = $rangebit"
    echo ".include nodesets.spice"
    sed 1d benches/stability.sp
  } > "$folder/run.sp"
  (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || return 1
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
