#!/usr/bin/env bash
# logic_reset: WEIPA controller reset test in Icarus (tests/logic/weipa_ctrl_reset_tb.sv).
# Icarus compiles the RTL itself (-g2012).
# Prints `x_outputs = N` (unknown DOUT/VALID bits seen after
# reset); exits non-zero if elaboration, compilation or simulation fails or the line is missing.
# Works in $SIGNOFF_DIR when set, else in a fresh temporary folder.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/weipa_logic_reset.XXXXXX")}
mkdir -p "$work"

fail() { echo "logic_reset: $*" >&2; exit 1; }

iverilog -g2012 -Wall -s weipa_ctrl_reset_tb -o "$work/reset_tb.vvp" \
  "$root/tests/logic/weipa_ctrl_reset_tb.sv" "$root/rtl/weipa_ctrl.sv" > "$work/compile.log" 2>&1 \
  || { cat "$work/compile.log" >&2; fail "Icarus could not compile the test"; }
vvp -n "$work/reset_tb.vvp" > "$work/sim.log" 2>&1 || { cat "$work/sim.log" >&2; fail "the simulation failed"; }
grep -v '^x_outputs = ' "$work/sim.log" | grep -v '\$finish called' || true
grep -E '^x_outputs = [0-9]+$' "$work/sim.log" || fail "the simulation printed no x_outputs line"
