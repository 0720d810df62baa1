#!/usr/bin/env bash
# ==============================================================================
# flow.sh  fscv_ctrl through OpenROAD and its sign-off figures
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-2}

# tools
for tool in make openroad yosys klayout tclsh; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A liberty=([slow]=$kit/sky130_fd_sc_hd__ss_n40C_1v40.lib [fast]=$kit/sky130_fd_sc_hd__ff_n40C_1v95.lib)
for corner in slow fast; do
  [ -f "${liberty[$corner]}" ] || { echo "flow: missing ${liberty[$corner]}" >&2; exit 1; }
done

# stock flow
# The work area is emptied first, so that no result of an earlier run is read.
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
       FLOW_VARIANT=base NUM_CORES="$cores" >"$out/make.log" 2>&1; then
  tail -30 "$out/make.log" >&2
  echo "flow: ORFS failed, see $out/make.log" >&2
  exit 1
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/fscv_ctrl/base
logs=$work/logs/sky130hd/fscv_ctrl/base
reports=$work/reports/sky130hd/fscv_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || { echo "flow: missing $file" >&2; exit 1; }
done

# one corner a session, then antennas
for corner in slow fast; do
  FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_SDC=$root/flow/constraint.sdc \
  FLOW_LIB=${liberty[$corner]} FLOW_CHECK=timing \
    openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$out/timing_$corner.log" 2>&1 \
    || { tail -20 "$out/timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
FLOW_ODB=$results/6_final.odb FLOW_CHECK=antennas \
  openroad -no_init -no_splash -exit "$root/flow/report.tcl" >"$out/antennas.log" 2>&1 \
  || { tail -20 "$out/antennas.log" >&2; echo "flow: antenna check failed" >&2; exit 1; }

# figures
tclsh "$root/tools/flow_reports.tcl" "$logs/5_2_route.log" "$reports/5_route_drc.rpt" "$out/antennas.log" \
  "$out/timing_slow.log" "$out/timing_fast.log"
