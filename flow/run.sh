#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh    test sequencer through the OpenROAD flow on sky130hd
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

project=$(pwd)
work=$project/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cell_libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cores=2

results=$work/results/sky130hd/sustz_sequencer/base
logs=$work/logs/sky130hd/sustz_sequencer/base

fail() {
  echo "flow: $*" >&2
  exit 1
}

number() {
  [[ $1 =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2 is not a number: '$1'"
}

for tool in openroad yosys python3; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow under $flow_home"

# ---- Stock flow --------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
started=$(date +%s)

make -C "$flow_home" FLOW_HOME="$flow_home" \
     DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES="$cores" > "$work/flow.log" 2>&1 \
  || { tail -30 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

echo "flow wall time $(( $(date +%s) - started )) s on $cores cores" > "$work/summary.txt"

for file in "$results/6_final.odb" "$results/6_final.spef" \
            "$logs/5_2_route.json" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done

# ---- Route violations --------------------------------------------------------
# The metric must agree with the last count that the detailed router logged.

metric=$(python3 - "$logs/5_2_route.json" <<'PYTHON'
import json, sys
with open(sys.argv[1]) as handle:
    print(json.load(handle)["detailedroute__route__drc_errors"])
PYTHON
) || fail "no detailedroute__route__drc_errors in 5_2_route.json"
number "$metric" "the route metric"

logged=$(grep 'DRT-0199' "$logs/5_2_route.log" | tail -1 \
           | sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' || true)
number "$logged" "the last DRT-0199 count"
[ "$metric" -eq "$logged" ] || fail "route metric $metric disagrees with DRT-0199 count $logged"

# ---- Slack at each corner ----------------------------------------------------

declare -A slack
for corner in slow fast; do
  case $corner in
    slow) liberty=$cell_libs/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) liberty=$cell_libs/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/slack_$corner.log

  FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$project/flow/sustz_sequencer.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$project/flow/slack.tcl" > "$log" 2>&1 \
    || { tail -20 "$log" >&2; fail "timing at the $corner corner failed, see $log"; }
  ! grep -q '^\[ERROR\|^\[WARNING STA' "$log" || fail "errors or constraint warnings in $log"

  setup=$(sed -n 's/^setup_slack_ns = //p' "$log")
  hold=$(sed -n 's/^hold_slack_ns = //p' "$log")
  number "$setup" "setup slack at $corner"
  number "$hold" "hold slack at $corner"

  # An untimed design reports a huge slack, never one beyond the period.
  slack[$corner]=$(python3 -c "print(f'{min($setup, $hold):.3f}') if max($setup, $hold) < 125 else exit(1)") \
    || fail "no timed path at the $corner corner"

  removal=$(sed -n '/^waived removal check:/,$p' "$log" \
              | awk '/^Startpoint:/ { from = $2 } /^Endpoint:/ { to = $2 } \
                     /slack \(/ { slack = $1 } END { if (from && to && slack != "") print from " -> " to ", " slack " ns" }')
  [ -n "$removal" ] || fail "no waived removal path in $log"
  echo "$corner: setup $setup ns, hold $hold ns, waived removal $removal" >> "$work/summary.txt"
done

# ---- Figures -----------------------------------------------------------------

# CPU of every child process: the flow, both timing sessions and the readers
times > "$work/times.txt"
cpu=$(tail -1 "$work/times.txt" | awk '{ split($1, user, "m"); split($2, kernel, "m"); \
                               printf "%.1f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }')

{
  echo "route_violations = $metric"
  echo "slack_slow_ns = ${slack[slow]}"
  echo "slack_fast_ns = ${slack[fast]}"
  echo "cpu_s = $cpu"
} | tee -a "$work/summary.txt"
