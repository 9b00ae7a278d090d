#!/usr/bin/env bash
# Calibration logic through the stock flow
set -u -o pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out" && out=$(cd "$out" && pwd)
fail() { echo "flow: $*" >&2; exit 1; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the ORFS Makefile"

export KT_ROOT=$root
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" FLOW_VARIANT=base KT_ROOT="$root")
results=$out/orfs/results/ihp-sg13g2/cal_seq/base
reports=$out/orfs/reports/ihp-sg13g2/cal_seq/base
logs=$out/orfs/logs/ihp-sg13g2/cal_seq/base

# a fresh run: the stock flow through synthesis, floorplan, place, CTS, routing and the final report
rm -rf "$out/orfs"
start=$(date +%s)
echo "flow: ORFS into $out/orfs (log $out/orfs.log)"
if ! "${orfs[@]}" finish > "$out/orfs.log" 2>&1; then
  tail -n 40 "$out/orfs.log"
  fail "the ORFS run failed"
fi
echo "flow: ORFS took $(( $(date +%s) - start )) s"
for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "ORFS left no $file"
done

# route_violations: the detailed router's final DRC report, checked against its last count in the log
report=$reports/5_route_drc.rpt
[ -f "$report" ] || fail "no detailed-route DRC report $report"
in_report=$(grep -c "violation type:" "$report")
in_log=$(grep -E "Number of violations = [0-9]+\.?$" "$logs/5_2_route.log" | tail -n 1 | grep -oE "[0-9]+\.?$" | tr -d .)
[ -n "$in_log" ] || fail "no violation count in $logs/5_2_route.log"
[ "$in_report" -eq "$in_log" ] || fail "the DRC report lists $in_report violations, the router's log $in_log"

# setup and hold at each Liberty corner alone, on the routed layout and its extraction
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) file=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) file=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  if ! KT_LIB=$file KT_CORNER=$corner KT_RESULTS=$results KT_SDC=$root/flow/constraint.sdc KT_JSON=$out/paths_$corner \
      openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1; then
    tail -n 20 "$out/sta_$corner.log"
    fail "timing at $corner failed"
  fi
done

# one figure from the logs, exactly once
figure() {
  local lines
  lines=$(grep -hE "^KT_FIGURE $1 = -?[0-9.]+$" "$2" | sed 's/^KT_FIGURE //')
  [ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] || fail "no single $1 in $2"
  printf '%s\n' "$lines" | awk '{print $3}'
}
setup_slow=$(figure setup_slack_ns_slow "$out/sta_slow.log") || exit 1
setup_fast=$(figure setup_slack_ns_fast "$out/sta_fast.log") || exit 1
hold_slow=$(figure hold_slack_ns_slow "$out/sta_slow.log") || exit 1
hold_fast=$(figure hold_slack_ns_fast "$out/sta_fast.log") || exit 1
area=$(figure cell_area_um2 "$out/sta_slow.log") || exit 1
core=$(figure core_area_um2 "$out/sta_slow.log") || exit 1
echo "flow: setup slow $setup_slow ns, fast $setup_fast ns; hold slow $hold_slow ns, fast $hold_fast ns"
echo "flow: core area $core um2; whole run $(( $(date +%s) - start )) s"

min() { awk -v a="$1" -v b="$2" 'BEGIN { print (a < b) ? a : b }'; }
echo "setup_slack_ns = $(min "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(min "$hold_slow" "$hold_fast")"
echo "route_violations = $in_log"
# logic_area_um2: the routed design's cell area (every placed cell but fillers), not the core area
echo "logic_area_um2 = $area"
