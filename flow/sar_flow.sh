#!/usr/bin/env bash
# wt_cal through the stock ORFS flow, then OpenSTA on the routed design at slow and fast
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
pdk_root=${PDK_ROOT:-/opt/pdk}
cores=${SAR_FLOW_CORES:-1}
kit_lib=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
kit_verilog=$pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
results=$work/results/ihp-sg13g2/wt_cal/base
reports=$work/reports/ihp-sg13g2/wt_cal/base
logs=$work/logs/ihp-sg13g2/wt_cal/base

fail() {
  echo "sar_flow: $*" >&2
  exit 1
}

for tool in make yosys openroad sta iverilog vvp; do
  command -v $tool > /dev/null || fail "$tool is not on PATH"
done
[ -f "$flow_home/Makefile" ] || fail "no ORFS flow in $flow_home"

# Stock flow up to the final report, which writes the routed netlist and its parasitics
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    WT_ROOT="$root" NUM_CORES="$cores" "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log"
  fail "the flow stopped, see $work/flow.log"
fi
echo "sar_flow: flow took $(( $(date +%s) - start )) s on $cores core(s)"
for file in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Routing: detailed-route markers, antenna nets and nets left without wires
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route report"
markers=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
WT_ODB=$results/6_final.odb openroad -no_init -no_splash -exit "$root/flow/route_check.tcl" \
  > "$work/route_check.log" 2>&1 || fail "route check failed, see $work/route_check.log"
antennas=$(awk '$1 == "route_check" {print $3}' "$work/route_check.log")
unrouted=$(awk '$1 == "route_check" {print $5}' "$work/route_check.log")
[ -n "$antennas" ] && [ -n "$unrouted" ] || fail "route check printed no result"
echo "sar_flow: $markers route markers, $antennas antenna nets, $unrouted unrouted nets"

# Timing at each corner alone, with the kit's Liberty and the 5% derate of the SDC
declare -A corner_lib=([slow]=slow_1p08V_125C [fast]=fast_1p32V_m40C)
setup=
hold=
for corner in slow fast; do
  WT_LIBERTY=$kit_lib/sg13g2_stdcell_${corner_lib[$corner]}.lib WT_NETLIST=$results/6_final.v \
    WT_SPEF=$results/6_final.spef WT_SDC=$root/flow/wt_cal.sdc WT_CORNER=$corner \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 ||
    fail "OpenSTA failed at $corner, see $work/sta_$corner.log"
  # Only the clock tree's dummy loads, whose outputs drive nothing, may lack parasitics.
  grep -q '^Found 0 partially unannotated drivers' "$work/sta_$corner.log" &&
    awk '/^Found [0-9]+ unannotated drivers/ {inside = 1; next}
         /^Found [0-9]+ partially/ {inside = 0}
         inside && $1 !~ /^clkload[0-9]+\/Y$/ {bad = 1}
         END {exit bad}' "$work/sta_$corner.log" ||
    fail "nets without parasitics at $corner, see $work/sta_$corner.log"
  if grep -q -i -E 'unconstrained|unclocked|no clock|Warning' "$work/sta_$corner.log"; then
    fail "OpenSTA warned at $corner, see $work/sta_$corner.log"
  fi
  corner_setup=$(awk -v c=$corner '$1 == "corner" && $2 == c && $3 == "setup" {print $4}' \
    "$work/sta_$corner.log")
  corner_hold=$(awk -v c=$corner '$1 == "corner" && $2 == c && $3 == "hold" {print $4}' \
    "$work/sta_$corner.log")
  [ -n "$corner_setup" ] && [ -n "$corner_hold" ] || fail "no slack read at $corner"
  echo "sar_flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns"
  setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN {print (b < a) ? b : a}')
  hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN {print (b < a) ? b : a}')
done

# The reset test again on the routed netlist, whose gates carry X where the RTL may not
cells="$kit_verilog/sg13g2_udp.v $kit_verilog/sg13g2_stdcell.v"
iverilog -g2012 -o "$work/gates_reset.vvp" "$root/tests/sar/tb_wt_cal_reset.sv" \
  "$results/6_final.v" $cells 2> "$work/gates_reset.iverilog.log" ||
  fail "Icarus could not build the netlist's reset test, see $work/gates_reset.iverilog.log"
vvp -n "$work/gates_reset.vvp" > "$work/gates_reset.log" 2>&1 ||
  fail "the netlist's reset test stopped, see $work/gates_reset.log"
gate_unknown=$(awk '$1 == "unknown_outputs" {print $3}' "$work/gates_reset.log")
[ -n "$gate_unknown" ] || fail "the netlist's reset test printed no figure"
[ "$gate_unknown" = 0 ] || fail "the routed netlist gave $gate_unknown unknown outputs after reset"

# Power at the typical corner: a fast-range search, and 2 us after done with ref still running
iverilog -g2012 -o "$work/workload.vvp" "$root/flow/workload.sv" "$results/6_final.v" $cells \
  2> "$work/workload.iverilog.log" ||
  fail "Icarus could not build the workload, see $work/workload.iverilog.log"
declare -A power
for window in search idle; do
  vvp -n "$work/workload.vvp" +window=$window +vcd="$work/$window.vcd" \
    > "$work/workload_$window.log" 2>&1 || fail "the $window workload stopped"
  WT_LIBERTY=$kit_lib/sg13g2_stdcell_typ_1p20V_25C.lib WT_NETLIST=$results/6_final.v \
    WT_SPEF=$results/6_final.spef WT_SDC=$root/flow/wt_cal.sdc WT_VCD=$work/$window.vcd \
    WT_WINDOW=$window sta -no_init -no_splash -exit "$root/flow/power.tcl" \
    > "$work/power_$window.log" 2>&1 || fail "OpenSTA's power failed, see $work/power_$window.log"
  grep -q '^unannotated *0$' "$work/power_$window.log" ||
    fail "pins without activity in the $window window, see $work/power_$window.log"
  power[$window]=$(awk -v w=$window '$1 == "power" && $2 == w {print $3}' \
    "$work/power_$window.log")
  [ -n "${power[$window]}" ] || fail "no power read for the $window window"
done

echo "route_violations = $(( markers + antennas + unrouted ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "gate_unknown_outputs = $gate_unknown"
echo "search_power_uw = ${power[search]}"
echo "idle_power_uw = ${power[idle]}"
