#!/usr/bin/env bash
# logic: the controller's two benches in turn, each in its own folder of $SIGNOFF_DIR (or of a fresh
# temporary folder): the Icarus reset test (x_outputs), then the self-checking bench around the model
# (checks, failures). Both run even when the first fails; the exit status is non-zero if either failed.
set -uo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/weipa_logic.XXXXXX")}

status=0
SIGNOFF_DIR="$work/reset" bash "$root/benches/logic_reset.sh" \
  || { echo "logic: the reset test failed" >&2; status=1; }
SIGNOFF_DIR="$work/bench" bash "$root/benches/logic_bench.sh" \
  || { echo "logic: the logic bench failed" >&2; status=1; }
exit $status
