#!/usr/bin/env bash
# sweeps the photocurrent of the system bench at tt and records the eye at each amplitude
set -u
cd "$(dirname "$0")/.."
out=build/overload
mkdir -p "$out"
rm -f "$out/failed.txt" "$out/eyes.txt"

# 200 uA pp times scale, three runs at once, one thread each
run() {
  signoff sim overload/tia_overload.toml overload --corner tt --at temp=27 --at "scale=$1" --out "$out/runs/scale_$1" \
    > "$out/scale_$1.log" 2>&1 || echo "scale $1: signoff sim failed" >> "$out/failed.txt"
}
scales="1 5 10 15 20 30"
running=0
for scale in $scales; do
  run "$scale" &
  running=$((running + 1))
  if [ "$running" -ge 3 ]; then wait -n; running=$((running - 1)); fi
done
wait

status=0
for scale in $scales; do
  line=$(grep -h "^overload tt scale=" "$out/scale_$scale.log")
  if [ -z "$line" ]; then
    echo "scale $scale: no figures in its log" >> "$out/failed.txt"
    continue
  fi
  eye=$(echo "$line" | sed -n 's/.*eye_ui=\([0-9.]*\).*/\1/p')
  errors=$(echo "$line" | sed -n 's/.*bit_errors=\([0-9]*\).*/\1/p')
  echo "$((scale * 200)) uA pp  eye $eye UI  bit errors $errors" >> "$out/eyes.txt"
done
cat "$out/eyes.txt"
if [ -s "$out/failed.txt" ]; then
  cat "$out/failed.txt"
  status=1
fi
exit $status
