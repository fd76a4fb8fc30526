#!/bin/sh
# Runs mt_cal through the stock ORFS flow in the folder given, then prints the flow figures.
set -eu

out=$(realpath -m "${1:-${SIGNOFF_DIR:?usage: flow/run.sh OUT_DIR, or SIGNOFF_DIR set}}")
project=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$out"
started=$(date +%s)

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

# CPU time of the flow's tools, from the shell's own count of its children.
# times goes to a file, because in a pipe it runs in a fork, which counts no children.
times > "$out/flow.times"
awk -v wall=$(( $(date +%s) - started )) 'NR == 2 {
  cpu = 0
  for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); cpu += part[1] * 60 + part[2] }
  printf "# flow bench took %d s, %.1f CPU s with OpenROAD and Yosys\n", wall, cpu
}' "$out/flow.times"
