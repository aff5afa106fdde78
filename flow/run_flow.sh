#!/bin/sh
#---------------------------------------------------------------
# run_flow.sh           trim register through the stock ORFS flow
#---------------------------------------------------------------
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

#---------------------------------------------------------------
# tools and kit
#---------------------------------------------------------------
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not hold the ORFS Makefile" >&2
  exit 1
fi

#---------------------------------------------------------------
# flow
#---------------------------------------------------------------
# Every run starts from an empty folder, so no result of an earlier run is reused. make runs
# there rather than in FLOW_HOME, because the final step drops a scratch file in its folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/lna122_trim/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed: build/flow/flow.log" >&2
  exit 1
fi
echo "flow done: build/flow/results/ihp-sg13g2/lna122_trim/base/6_final.gds"
