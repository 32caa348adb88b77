#!/bin/sh
# usage: tests/rtl/logic_bench.sh [run folder], default $SIGNOFF_DIR, else build/logic
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$work"
python=${PYTHON:-$root/build/venv/bin/python}
iverilog=${IVERILOG:-iverilog}
vvp=${VVP:-vvp}
flags="-g2012 -Wall -Wno-timescale"

fail() { echo "logic: $*" >&2; exit 1; }

test -x "$python" || fail "no Python at $python (make setup builds it)"
command -v "$iverilog" >/dev/null || fail "no $iverilog on PATH"
command -v "$vvp" >/dev/null || fail "no $vvp on PATH"

# CASES FROM THE MODEL
(cd "$root" && "$python" -m dablna.logic_cases "$work/logic_cases.txt") ||
  fail "the case generator failed"
cases=$(sed -n 's/^cases \([0-9]*\)$/\1/p' "$work/logic_cases.txt")
test -n "$cases" || fail "no case count in logic_cases.txt"

# COMPILE
$iverilog $flags -s selftest_seq_tb -o "$work/selftest_seq_tb.vvp" \
  "$root/tests/rtl/selftest_seq_tb.sv" "$root/rtl/selftest_seq.sv" ||
  fail "the testbench does not compile"
$iverilog $flags -s selftest_seq_reset_tb -o "$work/selftest_seq_reset_tb.vvp" \
  "$root/tests/rtl/selftest_seq_reset_tb.sv" "$root/rtl/selftest_seq.sv" ||
  fail "the reset test does not compile"

# RUN
# Both end with $fatal when a check fails, so a non-zero exit counts as a
# finished run only if it printed its totals with failures above zero.
run() {
  status=0
  (cd "$work" && "$vvp" -n "$1.vvp" $2) > "$work/$1.log" 2>&1 || status=$?
  total=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/$1.log")
  test -n "$total" || fail "$1 printed no totals, see $work/$1.log"
  if [ "$status" -ne 0 ] && [ "$total" -eq 0 ]; then
    fail "$1 exited with $status, see $work/$1.log"
  fi
  grep '^FAIL' "$work/$1.log" | head -n 20 >&2 || true
}
run selftest_seq_tb "+cases=logic_cases.txt"
run selftest_seq_reset_tb ""

played=$(sed -n 's/^model_cases = \([0-9]*\)$/\1/p' "$work/selftest_seq_tb.log")
test "$played" = "$cases" || fail "the testbench played ${played:-no} of $cases model cases"
echo "model_cases = $played"

# TOTALS
for figure in failures checks unknown_outputs; do
  sum=0
  for log in selftest_seq_tb selftest_seq_reset_tb; do
    value=$(sed -n "s/^$figure = \([0-9]*\)\$/\1/p" "$work/$log.log")
    test -n "$value" || fail "$log printed no $figure"
    sum=$((sum + value))
  done
  echo "$figure = $sum"
done
