#!/usr/bin/env bash
# trim_sar through the stock OpenROAD flow for ihp-sg13g2, slow and fast corners with 5 % derate
set -euo pipefail

fail() { echo "flow: $*" >&2; exit 1; }

[ -n "${SIGNOFF_DIR:-}" ] || { echo "flow: SIGNOFF_DIR is not set; run through signoff" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set (the OpenROAD flow's flow folder)"
[ -f "$FLOW_HOME/Makefile" ] || fail "no Makefile in FLOW_HOME ($FLOW_HOME)"
[ -f "$FLOW_HOME/platforms/ihp-sg13g2/config.mk" ] || fail "the flow has no ihp-sg13g2 platform under $FLOW_HOME/platforms"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

root=$PWD
work=$SIGNOFF_DIR/orfs
rm -rf "$work"
mkdir -p "$work"

# The flow runs from the work folder, so that nothing lands in FLOW_HOME.
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=2 finish > flow.log 2>&1; then
  tail -20 flow.log >&2
  fail "the flow stopped (see $work/flow.log)"
fi

logs=$work/logs/ihp-sg13g2/trim_sar/base
reports=$work/reports/ihp-sg13g2/trim_sar/base

# detailed routing's own count after its last iteration
[ -f "$logs/5_2_route.log" ] || fail "no detailed routing log"
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report"
violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$violations" ] || fail "the detailed routing log gives no violation count"
listed=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$violations" ] || fail "the routing log counts $violations violations, its report lists $listed"

# worst of the slow and fast corners
slack_report=$reports/6_corner_slack.rpt
[ -f "$slack_report" ] || fail "no corner slack report"
worst() {
  awk -v kind="$1" '
    $1 == "corner" && $3 == kind { seen[$2] = 1; if (n++ == 0 || $4 + 0 < value) value = $4 + 0 }
    END { if (!seen["slow"] || !seen["fast"]) exit 1; printf "%.4f\n", value }' "$slack_report"
}
setup=$(worst setup) || fail "the corner slack report lacks the slow or fast setup slack"
hold=$(worst hold) || fail "the corner slack report lacks the slow or fast hold slack"

sed 's/^/flow: /' "$slack_report"
echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
