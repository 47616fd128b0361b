#!/bin/sh
# polstep_dec through the kit's stock OpenROAD flow, in build/flow or the folder given
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
flow=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow/platforms/ihp-sg13g2

# Tracks and layer adjustment
# The platform's tracks miss the cells' grid, so run-time copies of its track and
# global-route scripts put Metal1 to Metal5 at 0.48 by 0.42 and adjust the layers by 0.3.
sed -E 's/^(make_tracks Metal[1-5] ).*/\1-x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42/' \
  "$platform/make_tracks.tcl" > "$work/make_tracks.tcl"
sed -E 's/(set_global_routing_layer_adjustment .*) [0-9.]+$/\1 0.3/' \
  "$platform/fastroute.tcl" > "$work/fastroute.tcl"
grep -q 'Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42' "$work/make_tracks.tcl"
grep -q 'adjustment .* 0.3$' "$work/fastroute.tcl"

# Reports of an earlier run must not be read as this run's
cd "$work"
rm -rf results logs reports objects flow.log
make -f "$flow/Makefile" FLOW_HOME="$flow" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-2}" \
  DESIGN_CONFIG="$root/logic/flow/config.mk" LOGIC_ROOT="$root" FLOW_BUILD="$work" \
  > flow.log 2>&1 || { tail -40 flow.log >&2; exit 1; }
