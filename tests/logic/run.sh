#!/usr/bin/env bash
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${LOGIC_WORK:-$root/build/logic}
cells=${LOGIC_CELLS:-${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog}
routed=${LOGIC_ROUTED:-$root/flow/offset_cal_routed.v}
bench=$root/tests/logic/offset_cal_tb.sv
mkdir -p "$work"

status=0

# a view that cannot compile or run prints no figures and fails the command
run_view() {
  local view=$1
  shift
  local image=$work/$view.vvp log=$work/$view.log
  echo "$view view"
  rm -f "$image"
  if ! iverilog -g2012 -o "$image" "$@" > "$log" 2>&1; then
    cat "$log" >&2
    echo "logic bench: the $view view does not compile" >&2
    status=1
    return
  fi

  # the rtl view keeps the figure names of the locked rows
  local plusarg=+view=$view prefix=${view}_
  if [[ $view == rtl ]]; then
    plusarg=
    prefix=
  fi
  local output
  if ! output=$(vvp -n "$image" $plusarg 2>&1); then
    grep -v "^${prefix}\(failures\|unknown_outputs\) = " <<< "$output"
    echo "logic bench: the $view view stopped" >&2
    status=1
    return
  fi
  echo "$output"
  if ! grep -q "^${prefix}failures = [0-9]" <<< "$output" \
      || ! grep -q "^${prefix}unknown_outputs = [0-9]" <<< "$output"; then
    echo "logic bench: the $view view printed no figures" >&2
    status=1
  fi
}

# the gate views need the kit's cell models and the committed routed netlist
missing=0
for file in "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$routed"; do
  if [[ ! -s $file ]]; then
    echo "logic bench: $file is missing" >&2
    missing=1
  fi
done

run_view rtl "$bench" "$root/rtl/offset_cal.sv"
if (( missing )); then
  status=1
else
  run_view synthesis -DSYNTHESIS "$bench" "$root/rtl/offset_cal.sv" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
  run_view routed "$bench" "$routed" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"
fi

exit $status
