#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."
out=build/crossings
mkdir -p "$out"
status=0

# one job per bench, each corner in a run folder of its own, since signoff sim empties its folder first
for bench in ac zin noise headroom comparator; do
  (
    for corner in ss_high ff_low ss_bcs ff_wcs; do
      signoff sim crossings/tia_crossings.toml "$bench" --corner "$corner" -j 2 --out "$out/runs/$bench.$corner" \
        > "$out/$bench.$corner.log" 2>&1 \
        || echo "$bench at $corner: signoff sim failed" >> "$out/failed.txt"
    done
  ) &
done
wait

grep -h '^row ' "$out"/*.log | sort > "$out/rows.txt"
echo "rows from $(ls "$out"/*.log | wc -l) runs in $out/rows.txt"
if [ -s "$out/failed.txt" ]; then
  cat "$out/failed.txt"
  status=1
fi
if grep -q -v ', met on' "$out/rows.txt"; then
  grep -v ', met on' "$out/rows.txt"
  status=1
fi
exit $status
