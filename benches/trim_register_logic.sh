#!/bin/bash
# Trim register testbench and reset test
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v $tool >/dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done

# Compile and run one testbench, then print its figures
run() {
  local bench=$1
  shift
  echo "logic: $bench" >&2
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" rtl/trim_register.sv "benches/$bench.sv" \
    >"$work/$bench.compile.log" 2>&1 || { cat "$work/$bench.compile.log" >&2; exit 1; }
  vvp -n "$work/$bench.vvp" >"$work/$bench.log" 2>&1 || { cat "$work/$bench.log" >&2; exit 1; }
  for figure in "$@"; do
    test "$(grep -cE "^$figure = [0-9]+$" "$work/$bench.log")" = 1 ||
      { echo "logic: no single line '$figure = N' from $bench" >&2; exit 1; }
    grep -E "^$figure = [0-9]+$" "$work/$bench.log"
  done
}

run trim_register_tb failures checks
run trim_register_reset reset_unknowns
