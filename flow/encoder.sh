#!/usr/bin/env bash
# kd_encoder through the stock OpenROAD flow into build/flow, then its figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work" NUM_CORES=2)

# Yosys's abc can hang under a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

if ! "${orfs[@]}" finish "$work/results/sky130hd/kd_encoder/base/6_final.cdl" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log"
  echo "the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

if ! "${orfs[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=corners \
     > "$work/corners.log" 2>&1; then
  tail -n 30 "$work/corners.log"
  echo "timing the routed encoder failed, see $work/corners.log" >&2
  exit 1
fi

echo "flow and timing took $((SECONDS - start)) s"
cd "$root"
python3 -m kradroop.flow "$work"
