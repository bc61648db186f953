#!/usr/bin/env bash
# coop_ctrl through the stock OpenROAD flow, to synthesis or to a timed route
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
mode=${1:-route}
out=$(realpath -m "${2:-$flow_dir/../build/flow}")

fail() {
  echo "flow: $*" >&2
  exit 1
}

orfs_variable() {
  make -s -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$out" "print-$1" | sed -n "s/^$1: //p"
}

orfs() {
  local log=$out/$1.log
  make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$out" "$1" >"$log" 2>&1 || { tail -40 "$log" >&2; fail "make $1 failed, see $log"; }
}

# Every run starts from an empty tree, so make never reuses a stale step.
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/timing"
results=$out/results/sky130hd/coop_ctrl/base
reports=$out/reports/sky130hd/coop_ctrl/base

case $mode in
  synth)
    orfs synth
    test -s "$results/1_2_yosys.v" || fail "no netlist"
    echo "$results/1_2_yosys.v"
    exit 0
    ;;
  route) ;;
  *) fail "unknown mode $mode" ;;
esac

orfs finish
for file in 6_final.odb 6_final.spef; do
  test -s "$results/$file" || fail "no $file"
done

# routed timing
# One library corner a session, so no corner's clock latency leaks into another.
mkdir -p "$out/timing"
for corner in slow fast; do
  lib=$(orfs_variable "${corner^^}_LIB_FILES")
  test -f "$lib" || fail "no Liberty file for the $corner corner"
  log=$out/timing/$corner.log
  TIMING_LIB=$lib TIMING_ODB=$results/6_final.odb TIMING_SPEF=$results/6_final.spef \
    TIMING_SDC=$flow_dir/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$flow_dir/timing.tcl" >"$log" 2>&1 ||
    fail "timing at the $corner corner failed, see $log"
done

# worst slack of each corner
figure() {
  local value
  value=$(sed -n "s/^$1 = \([-0-9.eE+]*\)\$/\1/p" "$2" | tail -1)
  [ -n "$value" ] || fail "no $1 in $2"
  echo "$value"
}
for corner in slow fast; do
  log=$out/timing/$corner.log
  setup=$(figure setup_slack_ns "$log")
  hold=$(figure hold_slack_ns "$log")
  worst=$(printf '%s\n' "$setup" "$hold" | sort -g | head -1)
  printf 'slack_%s_ns = %s\n' $corner "$worst"
done

# route and antenna violations
# The reports are empty when clean, so the counts come from the route log, and the
# reports must exist beside it.
route_log=$out/logs/sky130hd/coop_ctrl/base/5_2_route.log
for file in "$route_log" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  test -f "$file" || fail "no $file"
done
drc=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -1)
antenna=$(sed -n 's/.*\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$route_log" | tail -1)
[ -n "$drc" ] || fail "no route violation count in $route_log"
[ -n "$antenna" ] || fail "no antenna count in $route_log"
echo "violations = $((drc + antenna))"
