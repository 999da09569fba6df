#!/usr/bin/env bash
# ============================================================================
# run.sh  cancellation logic through ORFS, with final slack
# ============================================================================

set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
export MASH_ROOT=${MASH_ROOT:-$(dirname "$flow_dir")}
out=${SIGNOFF_DIR:-$MASH_ROOT/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)

orfs=(make -C "${FLOW_HOME:-/opt/orfs/flow}" DESIGN_CONFIG="$flow_dir/config.mk"
      WORK_HOME="$out" NUM_CORES=1)
results=$out/results/sky130hd/mash_cancel/base
reports=$out/reports/sky130hd/mash_cancel/base
logs=$out/logs/sky130hd/mash_cancel/base

# Messages go to stderr, and never as "name = value", which the bench would
# take for a figure.
fail() {
  echo "flow: $*" >&2
  exit 1
}

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
# Results of an earlier run are removed first, so a failed run can never be
# reported from a stale database.

rm -rf "$out/objects" "$out/logs" "$out/reports" "$out/results"

# Started from the project's Makefile, the flags and command-line variables
# of that make would reach the kit's make and override its settings.
unset MAKEFLAGS MFLAGS MAKELEVEL

start=$SECONDS
"${orfs[@]}" > "$out/flow.log" 2>&1 || fail "the flow stopped, see $out/flow.log"
seconds=$((SECONDS - start))

for file in "$results/6_final.odb" "$results/6_final.spef"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
# The detailed router leaves its report empty when the route is clean, so
# the count is checked against the router's own metric.

drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no detailed-route report $drc_report"
violations=$(grep -c "violation type" "$drc_report" || true)

routed=$(grep -o '"detailedroute__route__drc_errors": *[0-9]*' "$logs/5_2_route.json" \
         | grep -o '[0-9]*$' || true)
[ -n "$routed" ] || fail "no violation count in $logs/5_2_route.json"
[ "$violations" -eq "$routed" ] \
  || fail "$drc_report lists $violations violations, the router counted $routed"

# ----------------------------------------------------------------------------
# Slack at the slow and fast corners
# ----------------------------------------------------------------------------
# A slack is taken only from its tagged line, and only when it is finite.
# An untimed design reports about 1e30.

slack_log=$out/slack.log
"${orfs[@]}" RUN_SCRIPT="$flow_dir/report.tcl" RUN_LOG_NAME_STEM=7_slack run \
  > "$slack_log" 2>&1 || fail "the slack session stopped, see $slack_log"

slack() {
  local value
  value=$(awk -v name="$1" '$1 == "FIGURE" && $2 == name { value = $3 } END { print value }' "$slack_log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $slack_log"
  awk -v value="$value" 'BEGIN { exit !(value > -1e6 && value < 1e6) }' \
    || fail "$1 of $value in $slack_log, so no path was timed"
  printf "%.4f" "$value"
}

setup=$(slack setup_slack_ns)
hold=$(slack hold_slack_ns)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

cells=$(grep -o '"finish__design__instance__count__stdcell": *[0-9]*' "$logs/6_report.json" \
        | grep -o '[0-9]*$' || true)
echo "flow: routed in $seconds s, ${cells:-?} cells with taps, results in $out" >&2

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
