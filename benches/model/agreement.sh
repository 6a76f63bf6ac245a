#!/usr/bin/env bash
set -euo pipefail

# Block runs give the model its parameters at this corner, and the whole circuit's staircase is
# what the model is held to. At most two ngspice processes run at once, one thread each.
# With "blocks" as its argument only the block runs and the parameter file are made (records).
mode=${1:-agreement}
case "$mode" in
  agreement|blocks) ;;
  *) echo "usage: agreement.sh [blocks]" >&2; exit 2 ;;
esac

source benches/run_folder.sh

prepare() {
  prepare_run "$SIGNOFF_DIR/$1" "$2"
}

run_pair() {
  local pids=() name failed=0
  for name in "$@"; do
    (cd "$SIGNOFF_DIR/$name" && ngspice -b run.sp > run.log 2>&1) &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
  done
  for name in "$@"; do
    if grep -q '^Error' "$SIGNOFF_DIR/$name/run.log"; then
      grep '^Error' "$SIGNOFF_DIR/$name/run.log" | head -5 >&2
      failed=1
    fi
  done
  if [ "$failed" -ne 0 ]; then
    echo "model: an ngspice run of $* failed" >&2
    exit 1
  fi
}

# BLOCK RUNS
prepare groups benches/model/dac_groups.sp
prepare drive benches/model/gate_drive.sp
prepare range benches/model/range_mirror.sp
prepare startup benches/model/startup.sp
run_pair groups drive
run_pair range startup

if [ "$mode" = blocks ]; then
  python3 benches/model/model_measure.py params "$SIGNOFF_DIR" "$SIGNOFF_DIR/stack_bias_params.svh" \
    "block runs at corner $SIGNOFF_CORNER, seed ${SIGNOFF_SEED:-none}, in $SIGNOFF_DIR"
  exit 0
fi

# WHOLE-CIRCUIT STAIRCASE
# The circuit part of the linearity testbench, one range a process.
for rangebit in 0 1; do
  deck="$SIGNOFF_DIR/staircase$rangebit.sp"
  {
    sed -n 1p benches/linearity.sp
    sed -n '2,/^\.control/p' benches/linearity.sp | sed '$d'
    cat <<CONTROL
.control
set wr_singlescale
set wr_vecnames
save i(vstack) v(vcode)
alter vrange dc = $rangebit
tran 100n \$&staircase_end
let istack = i(vstack)
let code = v(vcode)
wrdata staircase_$rangebit.txt code istack
.endc
.end
CONTROL
  } > "$deck"
  prepare "staircase$rangebit" "$deck"
done
run_pair staircase0 staircase1

# PARAMETERS
python3 benches/model/model_measure.py params "$SIGNOFF_DIR" "$SIGNOFF_DIR/stack_bias_params.svh" \
  "block runs at corner $SIGNOFF_CORNER in $SIGNOFF_DIR"

# MODEL AT EVERY CODE
iverilog -g2012 -o "$SIGNOFF_DIR/model_codes.vvp" -I "$SIGNOFF_DIR" \
  rtl/thermo_decoder.sv model/stack_bias.sv benches/model/model_codes.sv
vvp -n "$SIGNOFF_DIR/model_codes.vvp" "+vdda=$SIGNOFF_VDD" "+vpa=$SIGNOFF_VPA" > "$SIGNOFF_DIR/model_codes.log"
grep -E '^[01] [0-9]+ ' "$SIGNOFF_DIR/model_codes.log" > "$SIGNOFF_DIR/model_codes.txt"

python3 benches/model/model_measure.py agreement "$SIGNOFF_DIR" "$SIGNOFF_DIR/model_codes.txt"
