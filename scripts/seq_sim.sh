#!/usr/bin/env bash
# alamon sequencer logic benches
set -euo pipefail
cd "$(dirname "$0")/.."

bench=${1:-}
shift || true
case "$bench" in
  seq_bench) figure=failures; sources=(benches/seq_bench.sv benches/alamon_model.sv) ;;
  seq_reset) figure=unknown_outputs; sources=(benches/seq_reset.sv) ;;
  *) echo "usage: $0 seq_bench|seq_reset [iverilog options]" >&2; exit 2 ;;
esac
rtl=${SEQ_RTL:-rtl/alamon_sequencer.sv}
work=${SIGNOFF_DIR:-build/seq}/$bench
mkdir -p "$work"

# compile
echo "$bench: compiling $rtl"
iverilog -g2012 -Wall -o "$work/$bench.vvp" -s "$bench" "$@" "${sources[@]}" "$rtl"

# run, keeping a log
echo "$bench: running"
set +e
vvp -n "$work/$bench.vvp" 2>&1 | tee "$work/$bench.log"
status=${PIPESTATUS[0]}
set -e
if [ "$status" -ne 0 ]; then
  echo "$bench: vvp exited with $status"
  exit "$status"
fi

# A bench that stopped early has printed no figure.
if [ "$(grep -c "^$figure = [0-9][0-9]*$" "$work/$bench.log")" -ne 1 ]; then
  echo "$bench: the run printed no single $figure figure"
  exit 1
fi
