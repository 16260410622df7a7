#!/bin/bash
# Runs the sequencer testbench at every CHECKS from 1 to 5 and prints the failures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$out"
cd "$root"

failures=0
for checks in 1 2 3 4 5; do
  run=$out/checks$checks
  mkdir -p "$run"
  python3 tb/frame_reference.py --checks $checks --output "$run/frame_reference.svh"
  iverilog -g2012 -Wall -Wno-timescale -P sequencer_tb.CHECKS=$checks -I "$run" -s sequencer_tb \
    -o "$run/sequencer_tb.vvp" rtl/sequencer.sv tb/sequencer_tb.sv > "$run/compile.log" 2>&1 \
    || { cat "$run/compile.log"; echo "sequencer: CHECKS = $checks does not compile"; exit 1; }
  vvp -n "$run/sequencer_tb.vvp" > "$run/run.log" 2>&1 \
    || { cat "$run/run.log"; echo "sequencer: the simulation at CHECKS = $checks failed"; exit 1; }
  grep '^FAIL' "$run/run.log" | sed "s/^/checks $checks: /" || true
  count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$run/run.log")
  if [ "$(printf '%s\n' "$count" | grep -c .)" != 1 ]; then
    cat "$run/run.log"
    echo "sequencer: no single failures line at CHECKS = $checks"
    exit 1
  fi
  echo "checks $checks: $count failures"
  failures=$((failures + count))
done

# out of range, which must stop elaboration with the sequencer's own message
for checks in 0 6; do
  run=$out/checks$checks
  mkdir -p "$run"
  touch "$run/frame_reference.svh"
  if iverilog -g2012 -P sequencer_tb.CHECKS=$checks -I "$run" -s sequencer_tb -o "$run/sequencer_tb.vvp" \
      rtl/sequencer.sv tb/sequencer_tb.sv > "$run/compile.log" 2>&1; then
    echo "checks $checks: elaborated, but must be refused"
    failures=$((failures + 1))
  elif ! grep -q 'CHECKS must be 1 to 5' "$run/compile.log"; then
    cat "$run/compile.log"
    echo "checks $checks: refused without the sequencer's message"
    failures=$((failures + 1))
  else
    echo "checks $checks: refused"
  fi
done

echo "failures = $failures"
