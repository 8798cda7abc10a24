#!/bin/sh
set -u
cd "$(dirname "$0")/.."
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build}/logic"
rm -rf "$work"
mkdir -p "$work"

stop() {
  echo "logic: $1" >&2
  exit 1
}

# lint
# Warnings are reported without stopping the bench, so that a planted fault
# still gets its figures.
verilator --lint-only -Wall -Wno-fatal --top-module rotep_cosim rtl/rotep_cosim.v rtl/rotep_ctrl.sv \
  > "$work/lint.log" 2>&1 || stop "lint of the RTL failed, see $work/lint.log"
grep '^%Warning' "$work/lint.log" >&2

# self-checking bench
verilator --binary --timing --build-jobs 2 -Wno-fatal -Wno-lint -Wno-style \
  --top-module rotep_ctrl_tb --Mdir "$work/verilator" -o ctrl_tb \
  tests/logic/rotep_ctrl_tb.sv rtl/rotep_ctrl.sv \
  > "$work/verilator.log" 2>&1 || stop "Verilator build failed, see $work/verilator.log"
"$work/verilator/ctrl_tb" > "$work/ctrl.log" 2>&1 || stop "bench run failed, see $work/ctrl.log"

# reset test
iverilog -g2012 -o "$work/reset.vvp" tests/logic/rotep_reset_tb.sv rtl/rotep_ctrl.sv \
  > "$work/iverilog.log" 2>&1 || stop "Icarus build failed, see $work/iverilog.log"
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || stop "reset test failed to run, see $work/reset.log"

# figures, only from complete runs
failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/ctrl.log")
checks=$(sed -n 's/^logic bench: \([0-9][0-9]*\) checks.*/\1/p' "$work/ctrl.log")
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
samples=$(sed -n 's/^reset test: \([0-9][0-9]*\) samples.*/\1/p' "$work/reset.log")

[ -n "$failures" ] && [ -n "$checks" ] || stop "bench printed no result, see $work/ctrl.log"
[ "$checks" -ge 1000000 ] || stop "bench made only $checks checks, see $work/ctrl.log"
[ -n "$unknowns" ] && [ -n "$samples" ] || stop "reset test printed no result, see $work/reset.log"
[ "$samples" -ge 10 ] || stop "reset test took only $samples samples, see $work/reset.log"

grep -E '^(mismatch|failed)' "$work/ctrl.log" | head -20
grep -E 'unknown output bits' "$work/reset.log" | head -20
echo "logic bench: $checks checks; reset test: $samples samples"
echo "failures = $failures"
echo "reset_unknowns = $unknowns"
