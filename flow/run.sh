#!/usr/bin/env bash
# Calibration logic through the stock ORFS flow on sky130hd, then timing at each corner on its own
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT
command -v openroad >/dev/null || { echo "openroad not found"; exit 1; }
command -v yosys >/dev/null || { echo "yosys not found"; exit 1; }

work="$PWD/build/flow"
results="$work/results/sky130hd/dowtune_cal/base"
reports="$work/reports/sky130hd/dowtune_cal/base"
logs="$work/logs/sky130hd/dowtune_cal/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
cores="${FLOW_CORES:-3}"

# Start clean, because ORFS would reuse any result newer than its inputs
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  tail -30 "$work/flow.log"
  echo "flow failed, see $work/flow.log"
  exit 1
}

# One corner a session, as sign-off reads them
for corner in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  name="${corner%%:*}"
  RESULTS_DIR="$results" STA_CORNER="$name" STA_SDC="$PWD/flow/constraint.sdc" \
    STA_LIBERTY="$liberty/sky130_fd_sc_hd__${corner#*:}.lib" STA_REPORT="$work/sta_$name.rpt" \
    openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$name.log" 2>&1 || {
    tail -20 "$work/sta_$name.log"
    echo "timing at the $name corner failed, see $work/sta_$name.log"
    exit 1
  }
done

python3 flow/figures.py --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
  --slow "$work/sta_slow.rpt" --fast "$work/sta_fast.rpt"
