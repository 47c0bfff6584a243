#!/usr/bin/env bash
# Trim controller tests in Icarus

set -u

# Fail early without the simulator
for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "missing tool: $tool"
    echo "0 passed, 1 failed"
    exit 1
  fi
done

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${RTL_TEST_DIR:-$root/build/tests/rtl}
mkdir -p "$work"

passed=0
failed=0
broken=0

# With --report the figures are the result, so only a run that could not finish
# fails; --parameters gives the model its tap ratios from a divider run
report=0
parameters=()
while [ $# -gt 0 ]; do
  case "$1" in
    --report) report=1 ;;
    --parameters) parameters=("+parameters=$2"); shift ;;
    *) echo "unknown option $1"; exit 2 ;;
  esac
  shift
done

# The trim bench runs rodlin_ctrl around the real-number model
for bench in tb_rodlin_ctrl tb_rodlin_ctrl_reset tb_rodlin_trim; do
  echo "== $bench"
  log=$work/$bench.log
  sources=("$root/rtl/rodlin_ctrl.sv")
  [ "$bench" = tb_rodlin_trim ] && sources+=("$root/model/rodlin.sv")
  if ! iverilog -g2012 -Wall -I "$root/tests/rtl" -o "$work/$bench.vvp" -s "$bench" \
      "${sources[@]}" "$root/tests/rtl/$bench.sv"; then
    echo "FAIL $bench does not compile"
    failed=$((failed + 1))
    broken=1
    continue
  fi

  # Run and keep the log
  plusargs=()
  [ "$bench" = tb_rodlin_trim ] && plusargs=("${parameters[@]}")
  vvp -n "$work/$bench.vvp" "${plusargs[@]}" | tee "$log"
  summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
  if [ -z "$summary" ]; then
    echo "FAIL $bench ended without a summary"
    failed=$((failed + 1))
    broken=1
    continue
  fi
  passed=$((passed + $(echo "$summary" | cut -d' ' -f1)))
  failed=$((failed + $(echo "$summary" | cut -d' ' -f3)))
done

echo "$passed passed, $failed failed"
if [ "$report" -eq 1 ]; then
  [ "$broken" -eq 0 ] && [ $((passed + failed)) -gt 0 ]
else
  [ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
fi
