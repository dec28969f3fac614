#!/usr/bin/env bash
# Sequencer through the stock flow
# Usage: flow/run.sh [WORK_FOLDER], build/flow by default

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
minutes=${FLOW_MINUTES:-25}
platform=ihp-sg13g2
design=measrail_sequencer

say() { echo "[flow] $*"; }
fail() { echo "[flow] error: $*" >&2; exit 1; }

# Check the tools
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold ORFS"
for tool in make yosys openroad sta klayout timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# Start from an empty work folder
# The folder is emptied first, so it may hold neither ORFS nor the project.
[[ "$work/" != "${FLOW_HOME%/}/"* ]] || fail "the work folder must lie outside FLOW_HOME"
[[ "$root/" != "${work%/}/"* ]] || fail "the work folder must not hold the project"
rm -rf "$work"
mkdir -p "$work"
results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base

# Run the flow to the final stage
# Yosys's abc can hang where TERM is unset or dumb and TMPDIR is long, so
# the flow gets a short TMPDIR.
say "ORFS on $design into $work, at most $minutes minutes"
status=0
(
  cd "$work"
  TMPDIR=/tmp timeout --kill-after=30 "${minutes}m" \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
) > "$work/flow.log" 2>&1 || status=$?
if (( status == 124 || status == 137 )); then
  fail "the flow ran past $minutes minutes, see $work/flow.log"
elif (( status != 0 )); then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped with exit $status, see $work/flow.log"
fi
say "flow done after $SECONDS s"

# Check the flow's outputs
for file in "$results/6_final.v" "$results/6_final.spef" "$results/6_final.gds" \
            "$logs/5_2_route.json" "$logs/6_report.json"; do
  [[ -s "$file" ]] || fail "missing or empty: $file"
done
[[ -e "$reports/5_route_drc.rpt" ]] || fail "missing: $reports/5_route_drc.rpt"

# Count routing violations
violations=$(sed -nE 's/.*"detailedroute__route__drc_errors": *([0-9]+).*/\1/p' "$logs/5_2_route.json")
[[ "$violations" =~ ^[0-9]+$ ]] || fail "no violation count in $logs/5_2_route.json"

# Count cells without the fill, which the final report gives last
cells=$(sed -nE 's/.*"finish__design__instance__count": *([0-9]+).*/\1/p' "$logs/6_report.json" | tail -n 1)
say "$violations routing violations, ${cells:-unknown} cells besides fill"

# Time each corner alone
# The flow's final stage extracts the routed wires with OpenRCX and writes
# 6_final.spef, which both corners read.
report=$work/flow.rpt
echo "route_violations $violations" > "$report.partial"
for corner in slow fast; do
  case $corner in
    slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  say "timing at the $corner corner ($liberty)"
  TIMING_LIBERTY=$FLOW_HOME/platforms/$platform/lib/$liberty \
  TIMING_NETLIST=$results/6_final.v \
  TIMING_SDC=$root/flow/$design.sdc \
  TIMING_SPEF=$results/6_final.spef \
    timeout 300 sta -no_init -no_splash -exit "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || fail "OpenSTA failed at the $corner corner, see $work/timing_$corner.log"
  for name in setup_slack_ns hold_slack_ns; do
    value=$(sed -nE "s/^$name (-?[0-9]+\.[0-9]+)$/\1/p" "$work/timing_$corner.log")
    [[ "$value" =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no single $name in $work/timing_$corner.log"
    echo "$corner $name $value" >> "$report.partial"
    say "$corner $name $value"
  done
done
mv "$report.partial" "$report"
say "figures in $report after $SECONDS s"
