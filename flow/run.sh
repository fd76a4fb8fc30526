#!/bin/sh
# Runs mt_cal through the stock ORFS flow in the folder given, then prints the flow figures.
set -eu

out=$(realpath -m "${1:-${SIGNOFF_DIR:?usage: flow/run.sh OUT_DIR, or SIGNOFF_DIR set}}")
project=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"

# make would take a failed step's log for a finished step, so every run starts clean
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# lvs is left out, since the flow's lvs fails as installed
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 \
  finish > "$out/flow.log" 2>&1 || {
    echo "flow failed, see $out/flow.log" >&2
    tail -30 "$out/flow.log" >&2
    exit 1
  }

cd "$project"
python3 -m mtmeas.flow "$out/reports/ihp-sg13g2/mt_cal/base"
