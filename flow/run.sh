#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"

export AKIPS_ROOT=$root
export NUM_CORES=2
export WORK_HOME=$work
# Yosys and KLayout write their history and settings under HOME, so HOME is moved into the run folder.
export HOME=$work/home
results=$work/results/sky130hd/akips_holdctl/base
reports=$work/reports/sky130hd/akips_holdctl/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
  echo "flow: $1" >&2
  [[ -f ${2:-} ]] && tail -n 30 "$2" >&2
  exit 1
}

# STOCK FLOW
# Run from the work folder, because some steps write into the current directory.
rm -rf "$work"
mkdir -p "$work" "$HOME"
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_VARIANT=base finish) > "$work/make.log" 2>&1 || fail "the stock flow failed" "$work/make.log"

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [[ -s $results/$file ]] || fail "no $file"
done

# ROUTING AND ANTENNA VIOLATIONS
# Detailed routing leaves an empty report when it is clean, so its count in the metrics must agree.
drc_report=$reports/5_route_drc.rpt
drc_metrics=$work/logs/sky130hd/akips_holdctl/base/5_2_route.json
[[ -r $drc_report && -r $drc_metrics ]] || fail "no routing DRC report"
drc=$(grep -c '^violation type' "$drc_report" || true)
drc_counted=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$drc_metrics") || fail "no routing DRC count in $drc_metrics"
[[ $drc == "$drc_counted" ]] || fail "routing DRC report ($drc) and metrics ($drc_counted) disagree"

(cd "$work" && ANT_RESULTS=$results ANT_REPORT=$reports/final_antennas.log \
  openroad -no_init -no_splash -exit "$root/flow/antennas.tcl") > "$work/antennas.log" 2>&1 \
  || fail "check_antennas failed" "$work/antennas.log"
antennas=$(sed -n 's/^antenna_nets = \([0-9][0-9]*\)$/\1/p' "$work/antennas.log")
[[ -n $antennas && -r $reports/final_antennas.log ]] || fail "no antenna count" "$work/antennas.log"

echo "violations = $((drc + antennas))"

# SIGN-OFF TIMING
# One corner a session, on the routed netlist and its extracted parasitics.
worst() { # figure, files
  local name=$1 value best=
  shift
  for log in "$@"; do
    value=$(sed -n "s/^$name = \(-\{0,1\}[0-9.][0-9.]*\)$/\1/p" "$log")
    [[ -n $value ]] || fail "no $name in $log" "$log"
    if [[ -z $best ]] || awk "BEGIN { exit !($value < $best) }"; then best=$value; fi
  done
  echo "$name = $best"
}

sta_run() { # corner, Liberty, extra environment
  local corner=$1 lib=$2
  shift 2
  (cd "$work" && env STA_LIB="$lib" STA_RESULTS="$results" STA_SDC="$root/flow/constraint.sdc" "$@" \
    sta -no_init -no_splash -exit "$root/flow/sta.tcl") > "$work/sta_$corner.log" 2>&1 \
    || fail "OpenSTA failed at $corner" "$work/sta_$corner.log"
}

sta_run slow "$libs/sky130_fd_sc_hd__ss_100C_1v60.lib"
sta_run fast "$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib"
worst setup_slack_ns "$work/sta_slow.log" "$work/sta_fast.log"
worst hold_slack_ns "$work/sta_slow.log" "$work/sta_fast.log"

# WORKLOAD
# The routed netlist and the RTL run the same typical use in Icarus, and their outputs must agree.
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
bench=("$root/flow/workload.sv" "$root/tb/akips_sequencer.sv")
mkdir -p "$work/workload/rtl" "$work/workload/netlist"
iverilog -g2012 -s akips_holdctl_workload -o "$work/workload/rtl/run.vvp" "${bench[@]}" \
  "$root/rtl/akips_holdctl.sv" > "$work/workload/rtl/build.log" 2>&1 \
  || fail "the workload does not build on the RTL" "$work/workload/rtl/build.log"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -s akips_holdctl_workload -o "$work/workload/netlist/run.vvp" \
  "${bench[@]}" "$results/6_final.v" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  > "$work/workload/netlist/build.log" 2>&1 \
  || fail "the workload does not build on the netlist" "$work/workload/netlist/build.log"
for view in rtl netlist; do
  (cd "$work/workload/$view" && vvp -n run.vvp > run.log 2>&1) || fail "the $view workload failed" "$work/workload/$view/run.log"
done
rtl_run=$(grep '^workload:' "$work/workload/rtl/run.log" || true)
netlist_run=$(grep '^workload:' "$work/workload/netlist/run.log" || true)
[[ -n $rtl_run && $rtl_run == "$netlist_run" ]] || fail "the netlist's workload ($netlist_run) differs from the RTL's ($rtl_run)"

# POWER AT THE TYPICAL CORNER
# Every pin takes its activity from the netlist's workload: armed, a hit every 50 us, read out 1 us
# after sel. OpenSTA's default activity gives the enables of the clock gates a duty near one half,
# so it holds the gates open far more often than use does. Its figure is kept in sta_default.log only.
sta_run default "$libs/sky130_fd_sc_hd__tt_025C_1v80.lib" STA_POWER=1
sta_run typical "$libs/sky130_fd_sc_hd__tt_025C_1v80.lib" STA_POWER=1 STA_VCD="$work/workload/netlist/workload.vcd"
power=$(sed -n 's/^power_uw = \([0-9.][0-9.]*\)$/\1/p' "$work/sta_typical.log")
[[ -n $power ]] || fail "no power figure" "$work/sta_typical.log"
echo "power_uw = $power"
