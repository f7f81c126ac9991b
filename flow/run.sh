#!/usr/bin/env bash
# Sequencer logic through the kit's OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cores=${NUM_CORES:-2}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run ORFS from the RTL to the final GDS
echo "flow: ORFS synthesis to final GDS on $cores cores, log in build/flow/orfs.log"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/orfs.log" 2>&1; then
  tail -n 40 "$work/orfs.log"
  echo "flow: ORFS failed, see build/flow/orfs.log" >&2
  exit 1
fi
stage=ihp-sg13g2/filar_logic/base
echo "flow: routed, final GDS in build/flow/results/$stage/6_final.gds"

# Check the final GDS with the platform's KLayout deck
# The deck's global and tiled density rules are left out, because a block alone cannot meet
# them and the chip's fill sets them.
echo "flow: KLayout DRC of the final GDS, without the density rules"
if ! klayout -b -zz -rd in_gds="$work/results/$stage/6_final.gds" \
    -rd report_file="$work/reports/$stage/6_drc.lyrdb" -rd densityRules=false \
    -r "$flow_home/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/logs/$stage/6_drc.log" 2>&1; then
  tail -n 20 "$work/logs/$stage/6_drc.log"
  echo "flow: KLayout DRC failed, see build/flow/logs/$stage/6_drc.log" >&2
  exit 1
fi
grep "Number of DRC errors" "$work/logs/$stage/6_drc.log" | sed 's/^/flow: /'

# Time the routed block at each library corner
for corner in slow fast; do
  echo "flow: timing at the $corner corner"
  FILAR_WORK="$work" FILAR_CORNER=$corner \
    sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || {
    tail -n 20 "$work/timing_$corner.log"
    echo "flow: timing failed at the $corner corner" >&2
    exit 1
  }
done
echo "flow: timing reports in build/flow/timing_slow.rpt and build/flow/timing_fast.rpt"
