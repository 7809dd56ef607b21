#!/usr/bin/env bash
# mbist through the stock OpenROAD flow; prints the routed slack and violations
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}" "${PDK_ROOT:?PDK_ROOT must hold sky130A}"
root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
work=$out/orfs
mkdir -p "$out"
rm -rf "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" \
  WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" >"$out/flow.log" 2>&1 ||
  { tail -30 "$out/flow.log"; echo "flow failed, log in $out/flow.log"; exit 1; }

reports=$work/reports/sky130hd/orolinestore_mbist/base

# worst slack over the path groups of each report
worst() {
  [ -s "$1" ] || { echo "missing report $1" >&2; return 1; }
  awk '/slack \((MET|VIOLATED)\)/ { if (n == 0 || $1 < w) w = $1; n++ }
       END { if (n == 0) exit 1; print w }' "$1" ||
    { echo "no slack in $1" >&2; return 1; }
}
setup=$(worst "$reports/6_setup_slow.rpt")
hold=$(worst "$reports/6_hold_fast.rpt")

# the detailed router's report after its last iteration, empty when clean
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "missing report $drc" >&2; exit 1; }
violations=$(grep -c "^violation type" "$drc" || true)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
