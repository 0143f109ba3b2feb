#!/usr/bin/env bash
# azflash_ctrl through the stock OpenROAD flow, then its timing at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/ihp-sg13g2/azflash_ctrl/base
liberty=${PDK_ROOT:?PDK_ROOT must point at the kits}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] ||
  { echo "OpenROAD-flow-scripts not found in \$FLOW_HOME (FLOW_HOME=${FLOW_HOME:-unset})" >&2; exit 1; }

# the netlist of the converter benches
make --no-print-directory build/ctrl/azflash_ctrl.v

# Start from nothing, so that no stage of an older run is reused.
rm -rf "$work"
mkdir -p "$work"

# place and route
echo "flow: $FLOW_HOME on 2 cores, log in build/flow/flow.log"
if ! /usr/bin/time -o "$work/flow.time" -f '%e %U %S' \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/orfs/config.mk" WORK_HOME="$work" \
      NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed" >&2
  exit 1
fi
read -r wall user system <"$work/flow.time"
echo "flow took $wall s wall, $(awk -v user="$user" -v kernel="$system" 'BEGIN { print user + kernel }') s CPU"

# sign-off timing, one corner at a time
sta_at() {
  STA_LIBERTY=$liberty/$2 STA_RESULTS=$results STA_SDC=$root/flow/orfs/constraint.sdc \
    sta -no_init -exit flow/sta.tcl >"$work/sta_$1.log" 2>&1 ||
    { tail -n 20 "$work/sta_$1.log" >&2; echo "STA failed at the $1 corner" >&2; exit 1; }
}
sta_at slow sg13g2_stdcell_slow_1p08V_125C.lib
sta_at fast sg13g2_stdcell_fast_1p32V_m40C.lib

python3 tools/flow_figures.py --drc "$work/reports/ihp-sg13g2/azflash_ctrl/base/5_route_drc.rpt" \
  --route-log "$work/logs/ihp-sg13g2/azflash_ctrl/base/5_2_route.log" \
  --netlists build/ctrl/azflash_ctrl.v "$results/6_final.v" \
  "$work/sta_slow.log" "$work/sta_fast.log"
