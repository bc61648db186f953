#!/usr/bin/env bash
# coop_ctrl through the stock OpenROAD flow, to synthesis or to a timed route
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
  make -s -C "$1" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$1" "print-$2" | sed -n "s/^$2: //p"
}

orfs() {
  local work=$1 target=$2 log=$1/$2.log
  make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work" "$target" >"$log" 2>&1 ||
    { tail -40 "$log" >&2; fail "make $target failed, see $log"; }
}

# Every flow run starts from an empty tree, so make never reuses a stale step.
fresh() {
  mkdir -p "$1"
  rm -rf "$1/logs" "$1/objects" "$1/reports" "$1/results" "$1/timing" "$1/complete"
}

design=results/sky130hd/coop_ctrl/base
case $mode in
  synth)
    fresh "$out"
    orfs "$out" synth
    test -s "$out/$design/1_2_yosys.v" || fail "no netlist"
    echo "$out/$design/1_2_yosys.v"
    exit 0
    ;;
  route) ;;
  *) fail "unknown mode $mode" ;;
esac

# shared route
# The flow bench and the logic bench's reset test both need the route, so one
# route is kept for each state of its inputs under build/routes, named by a hash
# of the RTL, this script and the flow's configuration, the stock flow's and the
# kit's files and the tools' versions.
# A lock lets two benches that start together wait for a single route.
key=$( {
  cat "$root/rtl/coop_ctrl.sv" "$flow_dir"/run.sh "$flow_dir"/config.mk "$flow_dir"/constraint.sdc \
    "$flow_dir"/post_cts.tcl
  echo "$FLOW_HOME $PDK_ROOT"
  git -C "$FLOW_HOME" rev-parse HEAD 2>/dev/null || true
  find -L "$FLOW_HOME/Makefile" "$FLOW_HOME/scripts" "$FLOW_HOME/platforms/sky130hd" -type f \
    -printf '%P %s %T@\n' | sort
  find -L "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" -type f -printf '%P %s %T@\n' | sort
  openroad -version 2>&1
  yosys -V 2>&1
} | sha256sum | cut -c1-16)
route=$root/build/routes/$key
mkdir -p "$root/build/routes"
exec 9>"$route.lock"
flock 9
if [ ! -f "$route/complete" ]; then
  fresh "$route"
  orfs "$route" finish
  for file in 6_final.odb 6_final.spef 6_final.v; do
    test -s "$route/$design/$file" || fail "no $file"
  done
  touch "$route/complete"
fi
rm -rf "$out/logs" "$out/reports" "$out/results" "$out/timing"
mkdir -p "$out"
cp -a "$route/logs" "$route/reports" "$route/results" "$out/"
echo "$route" >"$out/route"
flock -u 9
results=$out/$design
reports=$out/reports/sky130hd/coop_ctrl/base

# routed timing
# One library corner a session, so no corner's clock latency leaks into another.
mkdir -p "$out/timing"
for corner in slow fast; do
  lib=$(orfs_variable "$route" "${corner^^}_LIB_FILES")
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
route_log=$out/logs/sky130hd/coop_ctrl/base/5_2_route.log
for file in "$route_log" "$reports/5_route_drc.rpt" "$reports/drt_antennas.log"; do
  test -f "$file" || fail "no $file"
done
drc=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$route_log" | tail -1)
antenna=$(sed -n 's/.*\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p' "$route_log" | tail -1)
[ -n "$drc" ] || fail "no route violation count in $route_log"
[ -n "$antenna" ] || fail "no antenna count in $route_log"
echo "flow: $drc route and $antenna antenna violations"
echo "violations = $((electrical + drc + antenna))"
