#!/usr/bin/env bash
# alamon sequencer flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/alamon_sequencer/base
logs=$work/logs/sky130hd/alamon_sequencer/base
reports=$work/reports/sky130hd/alamon_sequencer/base

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# run the stock flow, then the kit's DRC deck
# Two threads keep the flow within its share of the machine.
for target in synth floorplan place cts route finish drc; do
  echo "seq_flow: make $target"
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      NUM_CORES=2 "$target" >> "$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log"
    echo "seq_flow: make $target failed"
    exit 1
  fi
done

# time each corner alone
echo "seq_flow: timing each corner"
RESULTS="$results" KIT_LIB_DIR="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" \
  openroad -no_init -no_splash -exit flow/corner_slack.tcl > "$work/corner_slack.log" 2>&1 || {
  tail -20 "$work/corner_slack.log"
  echo "seq_flow: corner timing failed"
  exit 1
}

# print the figures
python3 scripts/flow_figures.py --logs "$logs" --reports "$reports" --slack "$work/corner_slack.log"
