#!/usr/bin/env bash
# Sequencer flow and routed timing

set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Check the tools and inputs
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
for tool in make yosys openroad; do
  command -v "$tool" >/dev/null || fail "$tool is not installed"
done
[ -f rtl/marta_seq.sv ] || fail "rtl/marta_seq.sv is missing"

orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk)
setting() {
  local value
  value=$("${orfs[@]}" "print-$1" | sed -n "s/^$1: //p")
  [ -n "$value" ] || fail "flow/config.mk gives no $1"
  echo "$value"
}

# Start from an empty work folder
work=$(setting WORK_HOME)
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# Run the stock flow
echo "flow: ORFS on sky130hd, log in $work/make.log"
if ! "${orfs[@]}" 2>&1 | tee "$work/make.log" | while IFS= read -r line; do
  case $line in
    "Running "*) echo "flow: ${line#Running }" ;;
  esac
done; then
  tail -n 30 "$work/make.log" >&2
  fail "ORFS failed, see $work/make.log"
fi
echo "flow: routed in $((SECONDS - start)) s"

# Count the detailed router's violations
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log
[ -f "$drc_report" ] || fail "$drc_report is missing"
[ -f "$route_log" ] || fail "$route_log is missing"
violations=$(grep -c '^violation type' "$drc_report" || true)
if [ "$violations" -eq 0 ] && [ -s "$drc_report" ]; then
  fail "$drc_report holds no entry that can be read"
fi
last_count=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[ -n "$last_count" ] || fail "$route_log gives no violation count"
[ "$last_count" -eq "$violations" ] \
  || fail "$drc_report lists $violations violations but $route_log ends at $last_count"

# Time the routed design at each corner
odb=$results/6_final.odb
[ -f "$odb" ] || fail "$odb is missing"
declare -A slack
for corner in slow fast; do
  upper=${corner^^}
  lib=$(setting "${upper}_LIB_FILES")
  rules=$(setting "${upper}_RCX_RULES")
  log=$work/timing_$corner.log
  echo "flow: timing at the $corner corner ($(basename "$lib" .lib), $(basename "$rules"))"
  CORNER_LIB=$lib CORNER_RCX=$rules ROUTED_ODB=$odb MARTA_SDC=flow/marta_seq.sdc \
    openroad -no_init -no_splash -exit -threads 2 flow/time_routed.tcl > "$log" 2>&1 \
    || fail "openroad failed at the $corner corner, see $log"
  ! grep -q 'WARNING STA-' "$log" || fail "the timer warned at the $corner corner, see $log"
  setup=$(sed -n 's/^corner_setup_ns = \(-\?[0-9.]*\)$/\1/p' "$log")
  hold=$(sed -n 's/^corner_hold_ns = \(-\?[0-9.]*\)$/\1/p' "$log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $log"
  echo "flow: $corner setup slack $setup ns, hold slack $hold ns"
  slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')
done

# Report the figures
echo "flow: done in $((SECONDS - start)) s"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "route_violations = $violations"
