#!/usr/bin/env bash
# ==============================================================================
# reset_test.sh  Icarus reset test of the conversion logic
# ==============================================================================
# A failed build or run, or a figure that is missing or printed twice, exits
# non-zero. Unknown outputs are only counted, so that the row judges them.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
rtl=${1:-$root/rtl/fscv_ctrl.sv}
bench=$root/tests/reset/fscv_ctrl_reset_tb.sv
out=${SIGNOFF_DIR:-$root/build/reset}

for file in "$rtl" "$bench"; do
  [ -s "$file" ] || { echo "reset_test: cannot read $file" >&2; exit 1; }
done
mkdir -p "$out"
rm -f "$out/reset.vvp" "$out/reset.log"

# build and run
iverilog -g2012 -s fscv_ctrl_reset_tb -o "$out/reset.vvp" "$bench" "$rtl"
if ! vvp -n "$out/reset.vvp" >"$out/reset.log" 2>&1; then
  cat "$out/reset.log"
  echo "reset_test: vvp failed" >&2
  exit 1
fi
cat "$out/reset.log"

# figures
for name in outputs_checked unknown_outputs; do
  count=$(grep -cE "^$name = [0-9]+$" "$out/reset.log" || true)
  [ "$count" -eq 1 ] || { echo "reset_test: $name printed $count times" >&2; exit 1; }
done
