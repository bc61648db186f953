#!/usr/bin/env bash
# coop_ctrl through the stock OpenROAD flow: to synthesis, to the detailed route's netlist, or
# to a timed final route
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$flow_dir")
mode=${1:-route}
out=$(realpath -m "${2:-$root/build/flow}")

fail() {
  echo "flow: $*" >&2
  exit 1
}

orfs_variable() {
  make -s -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$out" "print-$1" | sed -n "s/^$1: //p"
}

orfs() {
  local target=$1 log=$out/$2.log
  make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$out" "$target" >"$log" 2>&1 ||
    { tail -40 "$log" >&2; fail "make $target failed, see $log"; }
}

# Every flow run starts from an empty tree in its own folder, so make never
# reuses a stale step and no run sees another's results.
mkdir -p "$out"
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/timing"

results=$out/results/sky130hd/coop_ctrl/base
logs=$out/logs/sky130hd/coop_ctrl/base
reports=$out/reports/sky130hd/coop_ctrl/base

case $mode in
  synth)
    orfs synth synth
    test -s "$results/1_2_yosys.v" || fail "no netlist"
    echo "$results/1_2_yosys.v"
    exit 0
    ;;
  netlist)
    # The netlist comes from the detailed route's database, 5_2_route.odb. Fill
    # cells and the final step add only cells that write_verilog leaves out,
    # so it is the logic of 6_final.v.
    orfs "$results/5_2_route.odb" netlist
    lib=$(orfs_variable SLOW_LIB_FILES)
    REPORTS_DIR=$reports NETLIST_LIB=$lib NETLIST_ODB=$results/5_2_route.odb \
      NETLIST_VERILOG=$results/5_2_route.v \
      openroad -no_init -no_splash -threads 1 -exit "$flow_dir/netlist.tcl" \
      >"$out/netlist_write.log" 2>&1 || fail "writing the netlist failed, see $out/netlist_write.log"
    test -s "$results/5_2_route.v" || fail "no netlist"
    echo "$results/5_2_route.v"
    exit 0
    ;;
  route)
    # The final step's report gives 6_final.odb and 6_final.spef. The GDS merge
    # that the finish target adds feeds no figure, so it is left out.
    orfs "$logs/6_report.log" finish
    for file in 6_final.odb 6_final.spef 6_final.v; do
      test -s "$results/$file" || fail "no $file"
    done
    ;;
  *) fail "unknown mode $mode" ;;
esac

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

# figures of each corner
figure() {
  local value
  value=$(sed -n "s/^$1 = \([-0-9.eE+]*\)\$/\1/p" "$2")
  [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || fail "no single $1 in $2"
  echo "$value"
}
count() {
  local value
  value=$(figure "$1" "$2") || exit 1
  [[ $value =~ ^[0-9]+$ ]] || fail "$1 in $2 is not a count: $value"
  echo "$value"
}
electrical=0
for corner in slow fast; do
  log=$out/timing/$corner.log
  setup=$(figure setup_slack_ns "$log")
  hold=$(figure hold_slack_ns "$log")
  worst=$(printf '%s\n' "$setup" "$hold" | sort -g | head -1)
  printf 'slack_%s_ns = %s\n' $corner "$worst"
  slew=$(count slew_violators "$log")
  capacitance=$(count capacitance_violators "$log")
  fanout=$(count fanout_violators "$log")
  echo "flow: $corner corner, $slew max slew, $capacitance max capacitance, $fanout max fanout violators"
  electrical=$((electrical + slew + capacitance + fanout))
done

# route and antenna violations
# The reports are empty when clean, so the counts come from the route log, and the
# reports must exist beside it.
route_log=$logs/5_2_route.log
for file in "$route_log" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  test -f "$file" || fail "no $file"
done
drc=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -1)
antenna=$(sed -n 's/.*\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$route_log" | tail -1)
[ -n "$drc" ] || fail "no route violation count in $route_log"
[ -n "$antenna" ] || fail "no antenna count in $route_log"
echo "flow: $drc route and $antenna antenna violations"
echo "violations = $((electrical + drc + antenna))"
