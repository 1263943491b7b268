#!/usr/bin/env bash
# flow: WEIPA controller through the stock OpenROAD flow on sky130hd, slow and fast corners, 5 % derate
# (flow/run.sh). Prints violations, slack_slow_ns and slack_fast_ns; exits non-zero if the flow or a
# figure fails. Works in $SIGNOFF_DIR when set.
set -euo pipefail
exec bash "$(dirname "${BASH_SOURCE[0]}")/../flow/run.sh"
