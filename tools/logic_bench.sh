#!/usr/bin/env bash
# ==============================================================================
# logic_bench.sh  self-checking bench of the conversion logic in Icarus
# ==============================================================================
# A failed build or run, or a figure that is missing or printed twice, exits
# non-zero. Failures are only counted, so that the row judges them.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
bench=$root/benches/logic/fscv_ctrl_tb.sv
model=$root/model/fscv_model.sv
params=$root/tests/cases/logic_typical_params.txt
out=${SIGNOFF_DIR:-$root/build/logic}
if [ $# -gt 0 ]; then rtl=("$@"); else rtl=("$root/rtl/fscv_ctrl.sv"); fi

for file in "${rtl[@]}" "$bench" "$model" "$params"; do
  [ -s "$file" ] || { echo "logic_bench: cannot read $file" >&2; exit 1; }
done
mkdir -p "$out"
rm -f "$out/logic.vvp" "$out/logic.log"

# build and run
iverilog -g2012 -s fscv_ctrl_tb -o "$out/logic.vvp" "$bench" "$model" "${rtl[@]}"
if ! vvp -n "$out/logic.vvp" +model_params="$params" >"$out/logic.log" 2>&1; then
  cat "$out/logic.log"
  echo "logic_bench: vvp failed" >&2
  exit 1
fi
cat "$out/logic.log"

# figures
for name in failures checks; do
  count=$(grep -cE "^$name = [0-9]+$" "$out/logic.log" || true)
  [ "$count" -eq 1 ] || { echo "logic_bench: $name printed $count times" >&2; exit 1; }
done
