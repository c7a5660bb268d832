#!/usr/bin/env bash
# Sequencer testbench in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests

# elaborate the settle counts: 1 <= FAST <= SETTLE, or an error
counts() {
  iverilog -g2012 -s sequencer_counts -Psequencer_counts.FAST=$1 -Psequencer_counts.SETTLE=$2 \
    -o build/tests/sequencer_counts.vvp tests/sequencer_tb.sv rtl/sequencer.sv 2>&1
}
echo "settle counts at elaboration"
counts 30 60 >/dev/null || { echo "  FAIL  FAST 30, SETTLE 60 does not elaborate"; exit 1; }
echo "  pass  FAST 30, SETTLE 60 elaborates"
counts 60 60 >/dev/null || { echo "  FAIL  FAST 60, SETTLE 60 does not elaborate"; exit 1; }
echo "  pass  FAST 60, SETTLE 60 elaborates"
for bad in "60 30" "0 60"; do
  if log=$(counts $bad); then
    echo "  FAIL  FAST ${bad% *}, SETTLE ${bad#* } elaborates"; exit 1
  fi
  grep -q "FAST must be at least 1 and at most SETTLE" <<<"$log" \
    || { echo "$log"; echo "  FAIL  FAST ${bad% *}, SETTLE ${bad#* } fails without the settle message"; exit 1; }
  echo "  pass  FAST ${bad% *}, SETTLE ${bad#* } stops elaboration"
done

# run at 40 MHz and at the chain bench's 39.5 MHz
for period in 25 25.3164; do
  echo "sequencer testbench, clock period $period ns"
  iverilog -g2012 -s sequencer_tb -Psequencer_tb.PERIOD=$period -o build/tests/sequencer_tb.vvp tests/sequencer_tb.sv rtl/sequencer.sv
  log=$(vvp -n build/tests/sequencer_tb.vvp 2>&1) || { echo "$log" | tail -20; exit 1; }
  echo "$log" | tail -3
  grep -Eq '^[0-9]+ passed, 0 failed$' <<<"$log" || { echo "sequencer testbench: no clean closing line"; exit 1; }
done
