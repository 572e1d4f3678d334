#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
results=$work/results/sky130hd/lo_divider/base
logs=$work/logs/sky130hd/lo_divider/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__

# We keep to two cores: the loop benches share the machine in CI.
export NUM_CORES=${NUM_CORES:-2}
export TMPDIR=/tmp

# stock flow
# Reports of an earlier run must never stand in for this one, and the
# period overrides below are for the half-ceiling timing only.
rm -rf "$work"/{logs,objects,reports,results,flow.log,slack.log}
mkdir -p "$work"
unset DIVIDER_PERIOD_NS DIVIDER_VCO_PERIOD_NS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed: $work/flow.log" >&2
  exit 1
fi

# worst setup and hold of the routed design, one line per corner
slack() {
  env FLOW_RESULTS="$results" SLACK_CORNERS="$1" SLACK_SDC="$2" "${@:3}" \
    openroad -no_init -exit "$root/flow/slack.tcl" < /dev/null 2>&1 |
    tee -a "$work/slack.log" | awk '$1 == "slack" { print $2, $3, $4 }'
}

number() {
  [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "no figure for $1" >&2; exit 1; }
}

# flow corners, as in config.mk
corners=$(slack "slow ${liberty}ss_100C_1v60.lib fast ${liberty}ff_n40C_1v95.lib" \
  "$results/6_final.sdc")
setup=$(awk '$1 == "slow" { print $2 }' <<< "$corners")
hold=$(awk '$1 == "fast" { print $3 }' <<< "$corners")
number setup "$setup"
number hold "$hold"

# routing and antenna violations after detailed routing
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(metrics["detailedroute__route__drc_errors"]
      + metrics["detailedroute__antenna__violating__nets"])
' "$logs/5_2_route.json")
number violations "$violations"

# half the VCO ceiling
# Each corner's Liberty runs at half that corner's VCO ceiling at vctrl = vdd,
# with mod1 and p0q due two VCO periods less the prescaler's overhead after fo.
# The Liberty is the kit's nearest to each corner's supply and temperature.
# The ceilings are the VCO's top in the vco and divchain benches, rounded up
# (595.6, 740.2, 813.4 and 859.7 MHz at ss_hot, ss_cold, tt and ff_hot), except
# ff_cold, which keeps the 1022 MHz of the plan's budget: both benches now give
# about 990 MHz there, so the higher figure leaves margin.
worst=
while read -r corner mhz cells; do
  period=$(awk -v f="$mhz" 'BEGIN { printf "%.4f", 2000 / f }')
  vco=$(awk -v f="$mhz" 'BEGIN { printf "%.4f", 1000 / f }')
  line=$(slack "$corner ${liberty}$cells.lib" "$root/flow/constraint.sdc" \
    DIVIDER_PERIOD_NS="$period" DIVIDER_VCO_PERIOD_NS="$vco")
  slack_ns=$(awk '{ print $2 }' <<< "$line")
  number "$corner half ceiling" "$slack_ns"
  echo "half ceiling at $corner: $mhz MHz, $cells, fo period $period ns, setup slack $slack_ns ns"
  if [[ -z $worst ]] || awk -v a="$slack_ns" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
    worst=$slack_ns
  fi
done <<'CEILINGS'
ss_hot 596 ss_100C_1v60
ss_cold 741 ss_n40C_1v60
tt 814 tt_025C_1v80
ff_hot 860 ff_100C_1v95
ff_cold 1022 ff_n40C_1v95
CEILINGS

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "half_ceiling_setup_slack_ns = $worst"
