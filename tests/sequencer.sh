#!/usr/bin/env bash
# Sequencer testbench in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."
mkdir -p build/tests

# run at 40 MHz and at the chain bench's 39.5 MHz
for period in 25 25.3164; do
  echo "sequencer testbench, clock period $period ns"
  iverilog -g2012 -Psequencer_tb.PERIOD=$period -o build/tests/sequencer_tb.vvp tests/sequencer_tb.sv rtl/sequencer.sv
  log=$(vvp -n build/tests/sequencer_tb.vvp 2>&1) || { echo "$log" | tail -20; exit 1; }
  echo "$log" | tail -3
  grep -Eq '^[0-9]+ passed, 0 failed$' <<<"$log" || { echo "sequencer testbench: no clean closing line"; exit 1; }
done
