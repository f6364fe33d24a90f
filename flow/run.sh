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
