#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"

fail() {
  echo "flow: $*" >&2
  exit 1
}

orfs=$work/orfs
rm -rf "$orfs" "$work/activity" "$work/figures.log"
mkdir -p "$orfs" "$work/activity"

export ACLK_ROOT=$root
RTL_SOURCES=$(make --no-print-directory -s -C "$root" -f rtl/rules.mk -f <(printf 'sources:\n\t@echo $(RTL_SOURCES)\n') sources)
export RTL_SOURCES
[ -n "$RTL_SOURCES" ] || fail "rtl/rules.mk gave no RTL_SOURCES"

# STOCK FLOW
# lvs is left out because the flow's own deck fails as installed.
/usr/bin/time -f "%e %U %S" -o "$work/flow_time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES="${NUM_CORES:-2}" finish \
  > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; fail "the stock flow stopped (log in $work/flow.log)"; }

results=$orfs/results/sky130hd/aclk_logic/base
for file in 1_2_yosys.v 6_final.odb 6_final.sdc 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# ACTIVITY
# The synthesized netlist is simulated because it has no clock tree to race in a run without
# timing. Its flops switch 1 ns after their clock and every gate, clock gates included, switches at
# once, so gated flops never see the new data of their own edge. The routed design takes the
# activity by instance and pin name, and the cells that the flow added get it by propagation.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$work/activity/activity.vvp" \
  "$root/tests/logic/timescale.sv" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/1_2_yosys.v" \
  "$root/tests/logic/ring_model.sv" "$root/flow/activity_tb.sv" > "$work/activity/build.log" 2>&1 ||
  { cat "$work/activity/build.log" >&2; fail "the activity testbench did not build"; }
vvp -n "$work/activity/activity.vvp" +vcd="$work/activity/activity.vcd" > "$work/activity/run.log" 2>&1 ||
  { cat "$work/activity/run.log" >&2; fail "the activity run failed"; }
activity=$(grep '^activity: lock after' "$work/activity/run.log") || fail "the activity run printed no summary"

# FIGURES
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
TYPICAL_LIB=$lib/sky130_fd_sc_hd__tt_025C_1v80.lib RESULTS=$results \
VCD=$work/activity/activity.vcd VCD_SCOPE=activity_tb/dut \
  openroad -no_splash -no_init -exit "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 ||
  { tail -40 "$work/figures.log" >&2; fail "the figures session failed (log in $work/figures.log)"; }

figure() {
  local value
  value=$(awk -v name="$1" '$1 == "figure" && $2 == name { print $3 }' "$work/figures.log")
  [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no figure $1 in $work/figures.log"
  echo "$value"
}

slow_setup=$(figure slow_setup_ns)
slow_hold=$(figure slow_hold_ns)
fast_setup=$(figure fast_setup_ns)
fast_hold=$(figure fast_hold_ns)

# Routing violations are the router's last count, antenna violations those of the final check.
drc_metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$orfs/logs/sky130hd/aclk_logic/base/5_2_route.json") || fail "no routing violation count in the route metrics"
[[ $drc_metric =~ ^[0-9]+$ ]] || fail "unreadable routing violation count '$drc_metric'"
antenna=$(sed -n 's/.*Found \([0-9]*\) net violations.*/\1/p' "$work/figures.log" | tail -1)
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna count in $work/figures.log"

power_w=$(awk '$1 == "Total" && NF >= 5 { print $5; exit }' "$work/figures.log")
[[ $power_w =~ ^[0-9.eE+-]+$ ]] || fail "no total power in $work/figures.log"
area=$(sed -n 's/^Design area \([0-9.]*\) .*/\1/p' "$work/figures.log")
[ -n "$area" ] || fail "no design area in $work/figures.log"
read -r wall user system < "$work/flow_time.txt"

# REPORT
echo "activity: gate-level run of the synthesized netlist, locked at N = 16 with GAIN 61, one 5 % droop of 24 cycles in a 1000-cycle window" >&2
echo "$activity" >&2
grep -E '^(Annotated|vcd|unannotated) ' "$work/figures.log" >&2 || fail "no activity annotation in $work/figures.log"
cpu=$(awk -v user="$user" -v kernel="$system" 'BEGIN { print user + kernel }')
cells=$(figure cells)
flops=$(figure flops)
gates=$(figure clock_gates)
awk -v wall="$wall" -v cpu="$cpu" -v cells="$cells" -v flops="$flops" -v gates="$gates" -v area="$area" \
    -v ss="$slow_setup" -v sh="$slow_hold" -v fs="$fast_setup" -v fh="$fast_hold" -v drc="$drc_metric" \
    -v antenna="$antenna" -v power="$power_w" 'BEGIN {
  printf "cells = %d\nflops = %d\nclock_gates = %d\narea_um2 = %.0f\n", cells, flops, gates, area
  printf "routing_violations = %d\nantenna_violations = %d\nviolations = %d\n", drc, antenna, drc + antenna
  printf "setup_slow_ns = %.3f\nhold_slow_ns = %.3f\nsetup_fast_ns = %.3f\nhold_fast_ns = %.3f\n", ss, sh, fs, fh
  printf "slack_slow_ns = %.3f\nslack_fast_ns = %.3f\n", (ss < sh ? ss : sh), (fs < fh ? fs : fh)
  printf "logic_power_mw = %.4f\n", power * 1000
  printf "flow_wall_min = %.1f\nflow_cpu_min = %.1f\n", wall / 60, cpu / 60
}'
