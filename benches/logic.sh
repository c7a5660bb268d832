#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
sources=(rtl/sequencer.sv model/channel_model.sv)

# Start the model ready for the bench's short settle counts
# The preset sink current equals the strip leakage and M1's gate current, and
# the fast servo mode keeps the counting mode's offset, so the channel needs no
# settling after reset. The ready time itself is the ready bench's row.
ready=(+leak_pa=50 +gate_pa=270 +preset_pa=320 +servo_offset_mv=0.04 +servo_fast_offset_mv=0.04)
status=0

# Compile both benches
for bench in sequencer_model_tb reset_tb; do
  echo "compiling $bench"
  if ! iverilog -g2012 -I benches/logic -s "$bench" -o "$work/$bench.vvp" "benches/logic/$bench.sv" "${sources[@]}" \
      >"$work/$bench.compile.log" 2>&1; then
    cat "$work/$bench.compile.log"
    echo "logic: $bench does not compile"
    exit 1
  fi
done

# Run one bench, show its progress and keep its log
# The figure lines are held back and printed once at the end.
run() {
  local bench=$1
  shift
  echo "running $bench"
  if ! vvp -n "$work/$bench.vvp" "$@" 2>&1 | tee "$work/$bench.log" \
      | sed -E '/^(checks|failures|reset_unknowns) = /d; s/^/  /'; then
    echo "logic: $bench stopped with an error"
    return 1
  fi
}

# Read a figure from the last lines of a log
figure() {
  local name=$1 log=$2 lines=$3 value
  value=$(tail -n "$lines" "$log" | sed -n "s/^$name = \([0-9][0-9]*\)$/\1/p")
  if [ -z "$value" ]; then
    echo "logic: no '$name' line at the end of $log" >&2
    return 1
  fi
  echo "$value"
}

run sequencer_model_tb "${ready[@]}" || status=1
run reset_tb || status=1
[ "$status" -eq 0 ] || exit 1

checks=$(figure checks "$work/sequencer_model_tb.log" 2)
failures=$(figure failures "$work/sequencer_model_tb.log" 1)
reset_unknowns=$(figure reset_unknowns "$work/reset_tb.log" 1)

echo "failures = $failures"
echo "checks = $checks"
echo "reset_unknowns = $reset_unknowns"
