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

flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/lna122_trim/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

if ! flow finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "the flow failed: build/flow/flow.log" >&2
  exit 1
fi

results=$work/results/ihp-sg13g2/lna122_trim/base
reports=$work/reports/ihp-sg13g2/lna122_trim/base
logs=$work/logs/ihp-sg13g2/lna122_trim/base

#---------------------------------------------------------------
# fill
#---------------------------------------------------------------
# The fill reads the streamed layout (6_1_merged.gds) and writes 6_final.gds, which ORFS
# otherwise copies unchanged from it. The fill is in the GDS alone, so the timing, which reads
# 6_final.odb and its SPEF, does not see the fill's capacitance.
if ! klayout -b -r "$root/flow/lna122_trim/fill.drc" -rd in_gds="$results/6_1_merged.gds" \
    -rd out_gds="$results/6_final.gds" >"$logs/6_fill.log" 2>&1; then
  tail -n 30 "$logs/6_fill.log" >&2
  echo "the fill failed: $logs/6_fill.log" >&2
  exit 1
fi

#---------------------------------------------------------------
# DRC of the filled layout
#---------------------------------------------------------------
# The platform's deck (KLAYOUT_DRC_FILE) is run here and not through make drc, because that
# target streams the layout again and copies it over 6_final.gds, dropping the fill.
deck=$(flow -s print-KLAYOUT_DRC_FILE | sed -n 's/^KLAYOUT_DRC_FILE: *//p')
if [ ! -f "$deck" ]; then
  echo "the flow names no KLayout DRC deck: '$deck'" >&2
  exit 1
fi
if ! klayout -b -r "$deck" -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
    -rd threads=1 >"$logs/6_drc.log" 2>&1; then
  tail -n 30 "$logs/6_drc.log" >&2
  echo "the DRC deck failed: $logs/6_drc.log" >&2
  exit 1
fi
echo "flow done: build/flow/results/ihp-sg13g2/lna122_trim/base/6_final.gds, filled, with its DRC report 6_drc.lyrdb"
