#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=ihp-sg13g2/offset_cal/base
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# fresh run
rm -rf "$work"
mkdir -p "$work"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=4 finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# figures
python3 - "$work/logs/$design" <<'PY'
import json
import math
import sys

logs = sys.argv[1]


def metric(stage, key):
    with open(f"{logs}/{stage}.json") as handle:
        value = json.load(handle)[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SystemExit(f"{stage}.json: {key} is not a number: {value!r}")
    return value


violations = sum(metric("5_2_route", key) for key in (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__route__net__unrouted"))
setup = metric("6_report", "finish__timing__setup__ws")
hold = metric("6_report", "finish__timing__hold__ws")

print(f"violations = {int(violations)}")
print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
PY

# transistor netlist of the logic
results=$work/results/$design
cat > "$work/powered.tcl" <<TCL
read_db $results/6_final.odb
write_verilog -include_pwr_gnd $work/offset_cal_powered.v
exit
TCL
"${OPENROAD_EXE:-openroad}" -no_init -exit "$work/powered.tcl" > "$work/powered.log" 2>&1
python3 "$root/flow/netlist_spice.py" "$work/offset_cal_powered.v" \
  "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" "$work/offset_cal_logic.spice"
if ! diff -q "$work/offset_cal_logic.spice" "$root/cells/offset_cal_logic.spice" > /dev/null; then
  echo "cells/offset_cal_logic.spice differs from $work/offset_cal_logic.spice; commit the new netlist" >&2
  exit 1
fi
