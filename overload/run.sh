#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
out=build/overload
mkdir -p "$out"
rm -f "$out/failed.txt" "$out/eyes.txt"

corners="tt:27 ss:0 ff:85"
scales="1 5 10 12 15 20 30"

# 200 uA pp times scale, three runs at once, one thread each
run() {
  local corner=${1%%:*} temp=${1##*:} scale=$2
  signoff sim overload/tia_overload.toml overload --corner "$corner" --at "temp=$temp" --at "scale=$scale" \
    --out "$out/runs/${corner}_scale_$scale" > "$out/${corner}_scale_$scale.log" 2>&1 \
    || echo "$corner scale $scale: signoff sim failed" >> "$out/failed.txt"
}
running=0
for corner in $corners; do
  for scale in $scales; do
    run "$corner" "$scale" &
    running=$((running + 1))
    if [ "$running" -ge 3 ]; then wait -n; running=$((running - 1)); fi
  done
done
wait

for corner in $corners; do
  name=${corner%%:*}
  for scale in $scales; do
    line=$(grep -hE "^overload $name scale=$scale(\.0)? " "$out/${name}_scale_$scale.log")
    if [ -z "$line" ]; then
      echo "$name scale $scale: no figures in its log" >> "$out/failed.txt"
      continue
    fi
    eye=$(echo "$line" | sed -n 's/.*eye_ui=\([0-9.]*\).*/\1/p')
    errors=$(echo "$line" | sed -n 's/.*bit_errors=\([0-9]*\).*/\1/p')
    echo "$name ${corner##*:} C  $((scale * 200)) uA pp  eye $eye UI  bit errors $errors" >> "$out/eyes.txt"
  done
done
cat "$out/eyes.txt"
status=0
if [ -s "$out/failed.txt" ]; then
  cat "$out/failed.txt"
  status=1
fi
exit $status
