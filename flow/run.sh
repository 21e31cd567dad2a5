#!/usr/bin/env bash
# The tempbridge logic (rtl/) through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) on one thread, then
# the routed design timed at the slow and at the fast corner, each alone with its extracted parasitics and the
# SDC's 5 % derate. Prints setup_slack_ns, hold_slack_ns (worst of the two corners), violations (detailed routing
# DRC plus antenna), each corner's slacks and cell count, and flow_cpu_s (CPU seconds of the tools it ran). Writes
# only in $SIGNOFF_DIR (default build/flow).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=$(mkdir -p "${SIGNOFF_DIR:-$here/../build/flow}" && cd "${SIGNOFF_DIR:-$here/../build/flow}" && pwd)
export TMPDIR=/tmp            # Yosys's abc hangs where TMPDIR is long
: "${FLOW_HOME:?FLOW_HOME is not set}"

make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$out" NUM_CORES=1 finish > "$out/flow.log" 2>&1 ||
  { tail -n 30 "$out/flow.log"; echo "flow: the ORFS run failed (log: $out/flow.log)" >&2; exit 1; }

results=$out/results/ihp-sg13g2/tempbridge_logic/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in slow) l=sg13g2_stdcell_slow_1p08V_125C.lib ;; fast) l=sg13g2_stdcell_fast_1p32V_m40C.lib ;; esac
  TB_CORNER=$corner TB_LIB=$lib/$l TB_RESULTS=$results TB_SDC=$here/constraint.sdc TB_REPORT=$out/sta_$corner.rpt \
    openroad -no_init -threads 1 -exit "$here/sta.tcl" > "$out/sta_$corner.log" 2>&1 ||
    { tail -n 20 "$out/sta_$corner.log"; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# a figure as printed by sta.tcl; stops the script when it is missing or not a number
fig() { awk -v n="$1" '$1 == n && $2 == "=" && $3 ~ /^-?[0-9.]+$/ {v = $3} END {if (v == "") exit 1; print v}' "$2" ||
  { echo "flow: no $1 in $2" >&2; exit 1; }; }
declare -A v
for corner in slow fast; do
  for n in setup_slack hold_slack; do v[${n}_$corner]=$(fig ${n}_${corner}_ns "$out/sta_$corner.log"); done
  v[cells_$corner]=$(fig cells_$corner "$out/sta_$corner.log")
done
antenna=$(fig antenna_slow "$out/sta_slow.log")
drc_rpt=$out/reports/ihp-sg13g2/tempbridge_logic/base/5_route_drc.rpt
[ -f "$drc_rpt" ] || { echo "flow: no $drc_rpt" >&2; exit 1; }
drc=$(grep -c 'violation type' "$drc_rpt" || true)

min() { awk -v a="$1" -v b="$2" 'BEGIN {print (a < b) ? a : b}'; }
echo "setup_slack_ns = $(min "${v[setup_slack_slow]}" "${v[setup_slack_fast]}")"
echo "hold_slack_ns = $(min "${v[hold_slack_slow]}" "${v[hold_slack_fast]}")"
echo "violations = $((drc + antenna))"
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${v[setup_slack_$corner]}"
  echo "hold_slack_${corner}_ns = ${v[hold_slack_$corner]}"
  echo "cells_$corner = ${v[cells_$corner]}"
done
# the run's cost: CPU seconds (user and system) of the tools this script ran, from bash's times (its second line)
times > "$out/times.txt"
cpu=$(awk 'NR == 2 && NF == 2 {n = 0; for (i = 1; i <= 2; i++) {if (split($i, a, /[ms]/) < 2) exit 1; n += a[1] * 60 + a[2]}
           printf "%.1f", n; ok = 1} END {if (!ok) exit 1}' "$out/times.txt") ||
  { echo "flow: bash's times gave no CPU line ($out/times.txt)" >&2; exit 1; }
echo "flow_cpu_s = $cpu"
