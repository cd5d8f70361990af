#!/bin/bash
# The trim controller (rtl/trim_ctrl.sv) through the kit's stock ORFS flow
# ($FLOW_HOME, platform sky130hd, flow/config.mk, flow/constraint.sdc) at its
# slow and fast corners (CORNERS = slow fast) with a 5 % derate, then
# OpenSTA on the routed result and the detailed router's report. Prints:
#   setup_slack_ns   worst setup slack over both corners, derated (flow/sta.tcl)
#   hold_slack_ns    worst hold slack over both corners, derated (flow/sta.tcl)
#   route_violations violations left by the detailed router (its last count
#                    in 5_2_route.log, checked against 5_route_drc.rpt)
# Runs synthesis to `make finish` (GDS, final report). Left out: `make lvs`,
# which fails as installed on this machine, and the flow's KLayout DRC; the
# block is logic of the kit's standard cells, judged here by timing and
# routing only.
# Works in $SIGNOFF_DIR (build/flow outside signoff); the platform is used
# as installed. Exits non-zero if the flow, STA or a report fails.
set -euo pipefail
ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=${SIGNOFF_DIR:-$ROOT/build/flow}
mkdir -p "$WORK"
export TMPDIR=/tmp
export HEITRIM_ROOT=$ROOT
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

t0=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" \
        WORK_HOME="$WORK" NUM_CORES=2 finish > "$WORK/orfs.log" 2>&1; then
    echo "flow: ORFS failed; the end of $WORK/orfs.log:"
    tail -n 30 "$WORK/orfs.log" | sed 's/^/  | /'
    exit 1
fi
echo "flow: ORFS finished in $(( $(date +%s) - t0 )) s"

RES=$WORK/results/sky130hd/trim_ctrl/base
LOG=$WORK/logs/sky130hd/trim_ctrl/base
REP=$WORK/reports/sky130hd/trim_ctrl/base
for f in "$RES/6_final.v" "$RES/6_final.spef" "$LOG/5_2_route.log"; do
    [ -s "$f" ] || { echo "flow: missing $f"; exit 1; }
done

LIBDIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A LIBS=([slow]=sky130_fd_sc_hd__ss_n40C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
setup=""; hold=""
for c in slow fast; do
    log=$WORK/sta_$c.log
    RESULTS=$RES SDC=$ROOT/flow/constraint.sdc LIB=$LIBDIR/${LIBS[$c]} \
    CHECK_RPT=$WORK/sta_${c}_check.rpt \
        sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" > "$log" 2>&1 \
        || { echo "flow: OpenSTA failed at $c"; tail -n 20 "$log"; exit 1; }
    if grep -q '^Error' "$log"; then echo "flow: OpenSTA reported an error at $c (see $log)"; exit 1; fi
    # every endpoint constrained, and both slacks read
    if [ -s "$WORK/sta_${c}_check.rpt" ]; then
        echo "flow: check_setup at $c:"; sed 's/^/  | /' "$WORK/sta_${c}_check.rpt"; exit 1
    fi
    s=$(sed -n 's/^worst slack max \(-\{0,1\}[0-9.]*\)$/\1/p' "$log")
    h=$(sed -n 's/^worst slack min \(-\{0,1\}[0-9.]*\)$/\1/p' "$log")
    [ -n "$s" ] && [ -n "$h" ] || { echo "flow: no slack in $log"; exit 1; }
    echo "flow: $c (${LIBS[$c]}): setup slack $s ns, hold slack $h ns"
    setup=$(python3 -c "print(min(x for x in [$s, ${setup:-$s}]))")
    hold=$(python3 -c "print(min(x for x in [$h, ${hold:-$h}]))")
done

# the detailed router's last count of violations, and its report's entries
nv=$(grep -o 'Number of violations = [0-9]*' "$LOG/5_2_route.log" | tail -n 1 | grep -o '[0-9]*$' || true)
[ -n "$nv" ] || { echo "flow: no violation count in 5_2_route.log"; exit 1; }
nrep=0
if [ -f "$REP/5_route_drc.rpt" ]; then
    nrep=$(grep -c 'violation type' "$REP/5_route_drc.rpt" || true)
fi
echo "flow: router's last count $nv, its report $nrep entries"
viol=$(( nv > nrep ? nv : nrep ))

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $viol"
