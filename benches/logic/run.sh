#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
folder=${SIGNOFF_DIR:-$root/build/logic}

# One testbench: compile, run, and pass on its lines once its figure is printed exactly once.
run_bench() {
  local bench=$1 figure=$2
  local work="$folder/$bench"
  rm -rf "$work"
  mkdir -p "$work"

  if ! iverilog -g2012 -Wall -I "$root/model" -o "$work/sim.vvp" \
      "$root/model/stack_bias.sv" "$root/rtl/thermo_decoder.sv" "$root/benches/logic/$bench.sv" \
      > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "$bench: iverilog failed" >&2
    return 1
  fi

  if ! vvp -n "$work/sim.vvp" > "$work/sim.log" 2>&1; then
    tail -20 "$work/sim.log" >&2
    echo "$bench: vvp failed" >&2
    return 1
  fi

  # The figure comes last, so a run cut short before its $finish never reports a pass.
  local count
  count=$(grep -c "^$figure = [0-9][0-9]*\$" "$work/sim.log" || true)
  if [ "$count" -ne 1 ] || ! grep -q '\$finish called' "$work/sim.log"; then
    tail -20 "$work/sim.log" >&2
    echo "$bench: no single '$figure' line, or the run stopped early" >&2
    return 1
  fi
  grep -v '\$finish called' "$work/sim.log"
}

run_bench logic_bench failures
run_bench logic_reset unknown_outputs
