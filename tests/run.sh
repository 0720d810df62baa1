#!/usr/bin/env bash
# ==============================================================================
# run.sh  build, sign-off runs, own tests and the pending list
# ==============================================================================
set -uo pipefail
cd "$(dirname "$0")/.."

passed=0
failed=0
step() {
  local name=$1; shift
  local start=$(date +%s)
  if "$@"; then
    passed=$((passed + 1)); echo "step $name: pass ($(( $(date +%s) - start )) s)"
  else
    failed=$((failed + 1)); echo "step $name: FAIL ($(( $(date +%s) - start )) s)"
  fi
}

# build from source
step rtl    make rtl
step layout make layout
step extract make extract

# own measurement code
step frames      tclsh tests/test_frames.tcl
step noise_share tclsh tests/test_noise_share.tcl
step decisions   tclsh tests/test_decisions.tcl
step mult        tclsh tests/test_mult.tcl
step cmp_levels  tclsh tests/test_cmp_levels.tcl
step merge_fingers tclsh tests/test_merge_fingers.tcl
step reset       tclsh tests/test_reset.tcl
step flow_reports tclsh tests/test_flow_reports.tcl
step model       tclsh tests/test_model.tcl
step model_bench tclsh tests/test_model_bench.tcl
step logic_bench tclsh tests/test_logic_bench.tcl
step trim        python3 tests/test_trim.py
step snr         python3 tests/test_snr.py
step datasheet   python3 tests/test_datasheet.py

# sign-off, whole, on every configuration
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  step "signoff:$(basename "$config" .toml)" signoff run "$config"
done

echo "---- signoff/pending"
cat signoff/pending
echo "----"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
