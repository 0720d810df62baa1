#!/usr/bin/env bash
# ==============================================================================
# sim_scan.sh  one fine scan with the dopamine step read back
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
corner=${1:-typical}

echo "fine scan at $corner: one ngspice run of about 1570 clock cycles with the transistors"
echo "and the logic, which takes 10 to 15 minutes on one core"
start=$(date +%s)
# signoff sim exits non-zero when a row is missed, so only missing figures fail
output=$(signoff sim signoff/fscv.toml scan --corner "$corner" --at coarse=0 --at window=0 2>&1)
echo "$output" | grep -E "^(scan|row) "

# dopamine step applied and read back, from the figures line of the run
figures=$(echo "$output" | grep -E "^scan $corner" | head -1)
applied=$(echo "$figures" | grep -oE "da_applied_na=[-0-9.eE+]+" | cut -d= -f2)
read_back=$(echo "$figures" | grep -oE "da_read_na=[-0-9.eE+]+" | cut -d= -f2)
if [ -z "$applied" ] || [ -z "$read_back" ]; then
  echo "$output" | tail -20
  echo "sim_scan: no dopamine figures in the run's output" >&2
  exit 1
fi
corrected=$(echo "$figures" | grep -oE "da_code_corr=[-0-9.eE+]+" | cut -d= -f2)
echo "dopamine step: applied $applied nA, read back $read_back nA, $corrected LSB with the charge state counted ($(( ($(date +%s) - start) / 60 )) minutes)"
