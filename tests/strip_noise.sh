#!/usr/bin/env bash
# Strip model shot noise
set -euo pipefail
cd "$(dirname "$0")/cases"
failed=0
for temperature in 0 27 70; do
  # run the deck at this temperature
  log=$(sed "s/^\.param temperature=.*/.param temperature=$temperature/" strip_noise.sp | ngspice -b /dev/stdin 2>&1) || { echo "strip noise: ngspice failed at $temperature C"; exit 1; }
  grep -q "TEMP = $temperature" <<<"$log" || { echo "strip noise: no analysis at $temperature C"; exit 1; }
  ratio=$(awk '/^ratio = /{print $3}' <<<"$log")
  [ -n "$ratio" ] || { echo "strip noise: no ratio printed at $temperature C"; exit 1; }
  if awk -v r="$ratio" 'BEGIN{exit !(r > 0.99 && r < 1.01)}'; then
    echo "strip noise at $temperature C: $ratio of 2qI, ok"
  else
    echo "strip noise at $temperature C: $ratio of 2qI, FAIL"
    failed=1
  fi
done
exit $failed
