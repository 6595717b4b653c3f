#!/usr/bin/env bash
# nowdq_ctrl through the stock ORFS flow for ihp-sg13g2, then its routed timing at each Liberty corner
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
export NOWDQ_ROOT=$root
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish

results=$work/results/ihp-sg13g2/nowdq_ctrl/base
for corner in slow fast; do
  NOWDQ_RESULTS=$results NOWDQ_CORNER=$corner \
    openroad -exit -no_init -threads 1 "$root/flow/timing.tcl" | tee "$work/timing_$corner.log"
done
