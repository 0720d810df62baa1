#!/usr/bin/env bash
# ==============================================================================
# crossings.sh  block benches at the corner crossings
# ==============================================================================
# An ngspice error, a non-zero exit or a row's figure that is missing or not
# a number fails the run and the script. --report only reads the old logs.
set -euo pipefail

mode=${1:-run}
case $mode in
  run|--report) ;;
  *) echo "usage: $0 [--report]" >&2; exit 2 ;;
esac

root=$(cd "$(dirname "$0")/.." && pwd)
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.tech/combined
out=${CROSSINGS_DIR:-$root/build/crossings}
jobs=${JOBS:-2}

# ------------------------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------------------------
#  name           process vdd   vdd3 temp res     cap
crossings=(
  "ss_hot_low     ss      1.62  3.3  70   typical typical"
  "ff_cold_low    ff      1.62  3.3  0    typical typical"
  "tt_vdd3_low    tt      1.98  3.0  27   typical typical"
  "tt_vdd3_high   tt      1.62  3.6  27   typical typical"
  "ff_rc_high     ff      1.8   3.3  27   high    high"
  "ss_rc_low      ss      1.8   3.3  27   low     low"
)
benches=(cmp cmp_channel int_op bias dac ca_triangle stability)

# the DAC as the sign-off simulates it, its extraction with fingers merged
dac_netlist=$root/build/extracted/fscv_dac_merged.spice
[ "$mode" = --report ] || [ -s "$dac_netlist" ] || { echo "crossings: no $dac_netlist, run make extract" >&2; exit 1; }

# the kit's parameter files call the typical corner nom
param_name() { [ "$1" = typical ] && echo nom || echo "$1"; }

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# The header is the one that signoff writes into its run.sp: the kit's
# continuous models with the corner's parameter files, then the cells.
write_deck() {
  local bench=$1 name=$2 process=$3 vdd=$4 vdd3=$5 temp=$6 res=$7 cap=$8
  local dir=$out/$name/$bench
  mkdir -p "$dir"
  rm -f "$dir"/run.log "$dir"/rc
  {
    head -n 1 "$root/benches/$bench.spice"
    echo "* crossing $name: $process, vdd $vdd V, vdd3 $vdd3 V, $temp C, res $res, cap $cap"
    echo ".param MC_MM_SWITCH=0"
    echo ".param MC_PR_SWITCH=0"
    echo ".param corner_factor=1"
    echo ".param process_mc_factor=1"
    echo ".param mismatch_factor=1"
    echo ".include $kit/continuous/parameters_fet_$process.spice"
    echo ".include $kit/continuous/parameters_res_$(param_name "$res").spice"
    echo ".include $kit/continuous/parameters_cap_$(param_name "$cap").spice"
    for part in global fet bjt diodes resistors capacitors; do
      echo ".include $kit/continuous/models_$part.spice"
    done
    echo ".include $kit/corners/$process.spice"
    echo ".include $kit/corners/$process/specialized_cells.spice"
    echo ".include $kit/rescap/res_${res}__cap_${cap}.spice"
    echo ".include $kit/rescap/res_${res}__cap_${cap}__lin.spice"
    echo ".option seed=1"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".param vdd3=$vdd3"
    for cell in ca int cmp bias; do
      echo ".include $root/cells/fscv_$cell.spice"
    done
    echo ".include $dac_netlist"
    tail -n +2 "$root/benches/$bench.spice" | sed "s|\$ROOT|$root|g"
  } > "$dir/run.sp"
  printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" \
    "set numdgt=10" "set ngbehavior=hsa" > "$dir/.spiceinit"
  echo "$dir"
}

# A bench whose figures come from a post script (cmp_channel) gets it here too.
run_one() {
  cd "$1"
  local rc=0
  ngspice -b run.sp > run.log 2>&1 || rc=$?
  if [ "$rc" = 0 ] && [ "$(basename "$1")" = cmp_channel ]; then
    tclsh "$root/tools/cmp_levels.tcl" cmp_levels.txt >> run.log 2>&1 || rc=$?
  fi
  echo "$rc" > rc
}
export -f run_one
export root

# ------------------------------------------------------------------------------
# Runs, at most $jobs at a time
# ------------------------------------------------------------------------------
dirs=()
[ "$mode" = --report ] && crossings_run=0 || crossings_run=1
for crossing in "${crossings[@]}"; do
  read -r name process vdd vdd3 temp res cap <<< "$crossing"
  for bench in "${benches[@]}"; do
    [ "$crossings_run" = 1 ] &&
      dirs+=("$(write_deck "$bench" "$name" "$process" "$vdd" "$vdd3" "$temp" "$res" "$cap")")
  done
done
if [ "$crossings_run" = 1 ]; then
  printf '%s\n' "${dirs[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one "$1"' _ {}
fi

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Every "name = number" line of a log is a figure, as signoff reads it. A row's
# figure is one that signoff/fscv.toml or its limits file names.
row_figures() {
  grep -h '^figure' "$root/signoff/fscv.toml" "$root/signoff/fscv.limits.toml" |
    sed -n "s/.*\"$1\.\([A-Za-z0-9_]*\)\".*/\1/p" | sort -u
}

figures_of() {
  sed -n 's/^[[:space:]]*\([A-Za-z_][A-Za-z0-9_]*\)[[:space:]]*=[[:space:]]*\([-+0-9.eE]*\|-\?nan\|-\?inf\)[[:space:]]*$/\1 \2/p' "$1"
}

failed=0
table=$out/figures.txt
: > "$table"
rm -f "$out/status.txt.tmp"
for crossing in "${crossings[@]}"; do
  read -r name _ <<< "$crossing"
  for bench in "${benches[@]}"; do
    dir=$out/$name/$bench
    status=ok
    if [ "$(cat "$dir/rc" 2>/dev/null || echo none)" != 0 ]; then
      status="ngspice exit $(cat "$dir/rc" 2>/dev/null || echo none)"
    elif grep -qiE '^[[:space:]]*error|failed!|no such vector' "$dir/run.log"; then
      status="ngspice error: $(grep -iE -m1 '^[[:space:]]*error|failed!|no such vector' "$dir/run.log")"
    fi
    figures_of "$dir/run.log" | awk -v c="$name" -v b="$bench" '{ print c, b, $1, $2 }' >> "$table"
    for figure in $(row_figures "$bench"); do
      value=$(figures_of "$dir/run.log" | awk -v f="$figure" '$1 == f { v = $2 } END { print v }')
      if ! [[ $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$ ]]; then
        [ "$status" = ok ] && status="figure $figure: ${value:-missing}" || status="$status; figure $figure: ${value:-missing}"
      fi
    done
    if [ "$status" != ok ]; then
      failed=1
      echo "FAIL $name $bench: $status" >&2
    fi
    echo "$name $bench status $status" >> "$out/status.txt.tmp"
  done
done
mv "$out/status.txt.tmp" "$out/status.txt"

# one table per bench, a column per crossing, the last value of each name
for bench in "${benches[@]}"; do
  echo
  echo "== $bench"
  awk -v b="$bench" -v names="$(printf '%s ' "${crossings[@]%% *}")" '
    BEGIN { n = split(names, cols, " ") }
    $2 == b {
      if (!($3 in seen)) { seen[$3] = 1; order[++rows] = $3 }
      value[$1, $3] = $4
    }
    END {
      printf "%-24s", "figure"
      for (i = 1; i <= n; i++) printf " %14s", cols[i]
      printf "\n"
      for (r = 1; r <= rows; r++) {
        printf "%-24s", order[r]
        for (i = 1; i <= n; i++) {
          v = ((cols[i], order[r]) in value) ? value[cols[i], order[r]] : "-"
          if (v != "-" && v ~ /^[-+0-9.eE]+$/) v = sprintf("%.5g", v)
          printf " %14s", v
        }
        printf "\n"
      }
    }' "$table"
done

exit "$failed"
