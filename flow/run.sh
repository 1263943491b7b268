#!/usr/bin/env bash
# flow/run.sh: weipa_ctrl through the stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME), sky130hd,
# with flow/config.mk and flow/weipa_ctrl.sdc, in a work folder outside the project ($SIGNOFF_DIR when
# set, else a fresh temporary folder). Then OpenSTA (inside openroad) loads the routed design with its
# extracted parasitics one corner at a time, with the SDC's 5 % derate, and the routed design's antenna
# rule is checked again. Prints:
#   violations    = routing DRC violations left by the detailed router + nets failing the antenna check
#   slack_slow_ns = worst of setup and hold slack at the slow corner (ss, 1.60 V, 100 C)
#   slack_fast_ns = the same at the fast corner (ff, 1.95 V, -40 C)
# Exits non-zero if the flow fails or a figure can't be read.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$(mktemp -d "${TMPDIR:-/tmp}/weipa_flow.XXXXXX")}
mkdir -p "$work"
cd "$work"
: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

fail() { echo "flow: $*" >&2; exit 1; }

start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WEIPA_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES=2 > flow.log 2>&1 || { tail -40 flow.log >&2; fail "the flow failed (see $work/flow.log)"; }
echo "flow ran in $((SECONDS - start)) s in $work"

res=results/sky130hd/weipa_ctrl/base
for f in "$res/6_final.odb" "$res/6_final.spef"; do [ -s "$f" ] || fail "the flow wrote no $f"; done
# violations left by the detailed router's last pass (after its antenna repair), from its metrics
drc_n=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  logs/sky130hd/weipa_ctrl/base/5_2_route.json) || fail "no routing DRC count in the router's metrics"

lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat > sta.tcl <<TCL
# one corner at a time, as sign-off judges it
read_db $res/6_final.odb
read_liberty \$::env(WEIPA_LIB)
read_sdc $root/flow/weipa_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "antenna_nets [check_antennas -report_file antennas.rpt]"
TCL
for c in slow:ss_100C_1v60 fast:ff_n40C_1v95; do
  WEIPA_LIB=$lib/sky130_fd_sc_hd__${c#*:}.lib openroad -no_init -no_splash -exit sta.tcl \
    > "sta_${c%%:*}.log" 2>&1 || { tail -20 "sta_${c%%:*}.log" >&2; fail "OpenSTA failed at the ${c%%:*} corner"; }
done

# antenna_nets N, 'worst slack max X' (setup) and 'worst slack min X' (hold): the smaller is the corner's
ant=$(awk '$1 == "antenna_nets" && $2 ~ /^[0-9]+$/ { print $2; n++ } END { exit n != 1 }' sta_slow.log) \
  || fail "no antenna count in sta_slow.log"
worst() { awk '$1 == "worst" && $2 == "slack" && $4 ~ /^-?[0-9.]+$/ { s[n++] = $4 }
  END { if (n != 2) exit 1; print (s[0] < s[1] ? s[0] : s[1]) }' "$1" || fail "no setup and hold slack in $1"; }
s_slow=$(worst sta_slow.log)
s_fast=$(worst sta_fast.log)
echo "routing DRC violations $drc_n, antenna nets $ant"
echo "violations = $((drc_n + ant))"
echo "slack_slow_ns = $s_slow"
echo "slack_fast_ns = $s_fast"
