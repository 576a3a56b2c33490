#!/usr/bin/env bash
# The kit's stock OpenROAD flow on sar_sequencer, RTL to routed GDS in build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
root=$(pwd)
work=$root/build/flow
variant=base

# Every run starts from the RTL, because the flow's own make rules do not follow the SDC or config.
for folder in logs objects reports results; do
  rm -rf "$work/$folder/ihp-sg13g2/sar_sequencer/$variant"
done
mkdir -p "$work"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT="$variant" NUM_CORES=2 finish > "$work/flow_$variant.log" 2>&1; then
  tail -30 "$work/flow_$variant.log" >&2
  echo "flow: the stock flow failed, log in $work/flow_$variant.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/sar_sequencer/$variant
for file in 6_final.odb 6_final.v 6_final.gds 6_final.spef; do
  [ -s "$results/$file" ] || { echo "flow: $results/$file is missing" >&2; exit 1; }
done
echo "flow: results in $results"
