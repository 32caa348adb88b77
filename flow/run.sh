#!/bin/sh
# usage: flow/run.sh [run folder], default $SIGNOFF_DIR, else build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
lib_dir=$FLOW_HOME/platforms/ihp-sg13g2/lib
out=$work/results/ihp-sg13g2/selftest_seq/base
logs=$work/logs/ihp-sg13g2/selftest_seq/base
reports=$work/reports/ihp-sg13g2/selftest_seq/base

# STOCK FLOW
# make runs in the run folder, so nothing is written under FLOW_HOME. A
# rerun in the same folder starts from synthesis again.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
cd "$work"
make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  "$logs/6_report.log" > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
}
end=$(date +%s)

# TIMING
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  FLOW_CORNER=$corner FLOW_LIB=$lib FLOW_ODB=$out/6_final.odb \
  FLOW_SDC=$root/flow/selftest_seq.sdc FLOW_SPEF=$out/6_final.spef \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "flow: timing at the $corner corner failed" >&2
    exit 1
  }
  grep -E "^(setup|hold)_slack_${corner}_ns = " "$work/sta_$corner.log"
done

# ROUTE
# The report lists what the last iteration left and the log counts it. The
# larger of the two is taken, so that a format change cannot hide a violation.
drc=$reports/5_route_drc.rpt
test -f "$drc" || { echo "flow: no detailed route report $drc" >&2; exit 1; }
listed=$(grep -c 'violation type' "$drc" || true)
counted=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
test -n "$counted" || { echo "flow: no violation count in 5_2_route.log" >&2; exit 1; }
echo "route_violations = $((listed > counted ? listed : counted))"

# SIZE AND TIME
python3 - "$logs/6_report.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(f"cells = {metrics['finish__design__instance__count__stdcell']}")
print(f"cell_area_um2 = {metrics['finish__design__instance__area__stdcell']:.1f}")
print(f"core_area_um2 = {metrics['finish__design__core__area']:.1f}")
PY
echo "flow_minutes = $(awk "BEGIN {printf \"%.1f\", ($end - $start) / 60}")"
