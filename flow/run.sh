#!/usr/bin/env bash
set -euo pipefail

: "${FLOW_HOME:?flow: FLOW_HOME must name the OpenROAD flow scripts}"
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"

cores=$(nproc)
if [ "$cores" -gt 2 ]; then
  cores=2
fi

# Yosys's ABC can hang under a long TMPDIR, as in signoff's run folders.
export TMPDIR=/tmp
export PROJECT_ROOT="$root"
flow=(make -C "$orfs" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$orfs" NUM_CORES="$cores")

setting() {
  "${flow[@]}" -s "print-$1" | sed -n "s/^$1: //p"
}

# FLOW
for target in finish drc; do
  if ! "${flow[@]}" "$target" > "$work/flow_$target.log" 2>&1; then
    tail -30 "$work/flow_$target.log" >&2
    echo "flow: make $target failed" >&2
    exit 1
  fi
done

results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)

# TIMING, ONE CORNER AT A TIME
for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  if ! LIBERTY="$liberty" NETLIST="$results/6_final.v" SPEF="$results/6_final.spef" \
      SDC="$root/flow/constraint.sdc" \
      sta -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -30 "$work/sta_$corner.log" >&2
    echo "flow: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

python3 "$root/flow/report.py" "$reports" "$work/sta_slow.log" "$work/sta_fast.log"
