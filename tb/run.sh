#!/bin/bash
# Runs the sequencer testbench against the timing tables of both modes and prints the failures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/sequencer}
mkdir -p "$out"
cd "$root"

python3 tb/frame_reference.py --output "$out/frame_reference.svh"
iverilog -g2012 -Wall -Wno-timescale -I "$out" -s sequencer_tb -o "$out/sequencer_tb.vvp" \
  rtl/sequencer.sv tb/sequencer_tb.sv > "$out/compile.log" 2>&1 \
  || { cat "$out/compile.log"; echo "sequencer: the testbench does not compile"; exit 1; }
vvp -n "$out/sequencer_tb.vvp" > "$out/run.log" 2>&1 \
  || { cat "$out/run.log"; echo "sequencer: the simulation failed"; exit 1; }
grep '^FAIL' "$out/run.log" || true
count=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/run.log")
if [ "$(printf '%s\n' "$count" | grep -c .)" != 1 ]; then
  cat "$out/run.log"
  echo "sequencer: no single failures line"
  exit 1
fi
echo "failures = $count"
