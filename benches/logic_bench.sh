#!/usr/bin/env bash
# logic_bench: the controller's self-checking bench around the real-number model (Verilator), on an
# ideal converter (tests/logic/weipa_logic_tb.sv, tests/cases/ideal.params). Prints `checks = M` and
# `failures = N`; exits non-zero if the build or the run fails or the failures line is missing.
# Works in $SIGNOFF_DIR when set, else in a fresh temporary folder.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/weipa_logic_bench.XXXXXX")}
mkdir -p "$work"

fail() { echo "logic_bench: $*" >&2; exit 1; }

# at most two compile jobs; no -march=native (gcc 12 miscompiles under it on some hosts)
cd "$root"
verilator --binary --timing --no-sched-zero-delay -O2 -j 2 --top-module weipa_logic_tb -Mdir "$work/obj" \
  -f model/weipa_model.f tests/logic/weipa_logic_tb.sv > "$work/build.log" 2>&1 \
  || { cat "$work/build.log" >&2; fail "Verilator could not build the bench"; }
[ -x "$work/obj/Vweipa_logic_tb" ] || fail "Verilator built no binary"

"$work/obj/Vweipa_logic_tb" +weipa_params="$root/tests/cases/ideal.params" > "$work/sim.log" 2>&1 \
  || { cat "$work/sim.log" >&2; fail "the simulation failed"; }
grep -v -E '^(checks|failures) = ' "$work/sim.log" | grep -v -E '^- ' || true
grep -E '^checks = [0-9]+$' "$work/sim.log" || fail "the simulation printed no checks line"
grep -E '^failures = [0-9]+$' "$work/sim.log" || fail "the simulation printed no failures line"
