#!/usr/bin/env bash
# Rodlin trim controller flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow failed: $*" >&2
  exit 1
}

# Prepare the build folder
mkdir -p "$work"
cd "$work"
rm -rf orfs timing
mkdir -p orfs timing

# Set a short TMPDIR and a real terminal, because Yosys's abc hangs without them
export TMPDIR=/tmp
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then
  export TERM=xterm
fi
export NUM_CORES=2
export RODLIN_ROOT=$root
export RODLIN_SDC=$root/flow/rodlin_ctrl.sdc

# Run the stock flow to GDS
echo "running the flow in $work/orfs"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work/orfs" >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "make stopped, see $work/flow.log"
fi
echo "flow finished in $(( $(date +%s) - start )) s"

results=$work/orfs/results/sky130hd/rodlin_ctrl/base
reports=$work/orfs/reports/sky130hd/rodlin_ctrl/base
logs=$work/orfs/logs/sky130hd/rodlin_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" \
    "$logs/5_2_route.log" "$logs/6_report.json"; do
  [ -s "$file" ] || fail "missing $file"
done

# Count the routed logic cells, without taps and fillers
cells=$(python3 - "$logs/6_report.json" <<'PY'
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["finish__design__instance__count__stdcell"]
      - metrics["finish__design__instance__count__class:tap_cell"])
PY
) || fail "no cell count in $logs/6_report.json"
echo "routed logic cells: $cells"

# Count detailed-routing violations
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "missing $drc_report"
violations=$(grep -c '^violation type' "$drc_report" || true)
last_count=$(grep -oE 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | grep -oE '[0-9]+$' || true)
[ -n "$last_count" ] || fail "no violation count in the route log"
[ "$violations" -eq "$last_count" ] || fail "route report has $violations violations, route log $last_count"

# Time the routed design at each corner alone
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/timing/$corner.log
  echo "timing the routed design at the $corner corner"
  if ! TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
      openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$log" 2>&1; then
    fail "timing at the $corner corner stopped, see $log"
  fi
  if grep -qE '^\[ERROR' "$log"; then
    fail "timing at the $corner corner reported an error, see $log"
  fi
  setup=$(sed -n 's/^worst setup slack: \(-\?[0-9][0-9.]*\)$/\1/p' "$log")
  hold=$(sed -n 's/^worst hold slack: \(-\?[0-9][0-9.]*\)$/\1/p' "$log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no finite slack at the $corner corner, see $log"
  echo "$corner corner: setup slack $setup ns, hold slack $hold ns"

  # Refuse the timer's infinite slack of an unconstrained design
  slack[$corner]=$(python3 - "$setup" "$hold" <<'PY'
import sys
worst = min(float(value) for value in sys.argv[1:])
if abs(worst) >= 1000.0:
    sys.exit(f"slack of {worst} ns means no path was timed")
print(f"{worst:.4f}")
PY
) || fail "no timed path at the $corner corner, see $log"
done

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "route_violations = $violations"
