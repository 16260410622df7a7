#!/bin/bash
# Places and routes the sequencer with the stock ORFS flow, then prints its figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sequencer/base
libraries=$FLOW_HOME/platforms/ihp-sg13g2/lib
rm -rf "$work"
mkdir -p "$work"

# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=$(mktemp -d /tmp/seqXXXX)
trap 'rm -rf "$TMPDIR"' EXIT

export NUM_CORES=${NUM_CORES:-2}
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

"${orfs[@]}" finish > "$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log"; exit 1; }

# The kit's global density rules are left out, as in a block's sign-off DRC, because they
# are met by the fill of the chip that the sequencer is placed in.
"${orfs[@]}" KLAYOUT_CMD="$(command -v klayout) -rd densityRules=false" drc > "$work/drc.log" 2>&1 \
  || { tail -n 30 "$work/drc.log"; exit 1; }

# each corner loaded alone
declare -A liberty=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
for corner in slow fast; do
  SEQUENCER_CORNER=$corner SEQUENCER_RESULTS=$results SEQUENCER_SDC=$root/flow/constraint.sdc \
    SEQUENCER_LIBERTY=$libraries/${liberty[$corner]} \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { tail -n 30 "$work/slack_$corner.log"; exit 1; }
done

python3 "$root/flow/figures.py" "$work"
