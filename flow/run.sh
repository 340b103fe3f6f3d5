#!/usr/bin/env bash
# cal_ctrl through the stock OpenROAD flow on sky130hd, then timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_dir=$root/flow
results=$work/results/sky130hd/cal_ctrl/base
reports=$work/reports/sky130hd/cal_ctrl/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

# flow
# Make would keep results from an earlier run, so the stages start from nothing.
rm -rf "$work"/{logs,objects,reports,results}/sky130hd/cal_ctrl
orfs finish >"$work/flow.log" 2>&1 || { tail -n 30 "$work/flow.log" >&2; fail "the flow stopped, see $work/flow.log"; }

for file in 6_final.odb 6_final.gds 6_final.v 6_final.spef 1_2_yosys.v; do
    [ -s "$results/$file" ] || fail "$results/$file is missing"
done

# routing DRC and antennas
# The router's report has one 'violation type' line for each marker and is empty when clean,
# as is the antenna report, so both are held against the totals in the route log.
route_log=$work/logs/sky130hd/cal_ctrl/base/5_2_route.log
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
for file in "$route_log" "$drc_report" "$antenna_report"; do
    [ -f "$file" ] || fail "$file is missing"
done
drc_count=$(grep -c 'violation type' "$drc_report" || true)
drc_logged=$(sed -n 's/^.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$route_log" | tail -n 1)
[[ $drc_logged =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
[ "$drc_count" -eq "$drc_logged" ] || fail "$drc_report lists $drc_count violations, the route log $drc_logged"
antenna_count=$(sed -n 's/^.*ANT-0002\] Found \([0-9][0-9]*\) net violations\.*$/\1/p' "$route_log" | tail -n 1)
[[ $antenna_count =~ ^[0-9]+$ ]] || fail "no antenna count in $route_log"
if [ "$antenna_count" -eq 0 ] && [ -s "$antenna_report" ]; then
    fail "$antenna_report lists violations that the route log does not count"
fi

# timing, one corner a session, on the flow's own Liberty files
declare -A liberty
for corner in slow fast; do
    name=${corner^^}_LIB_FILES
    liberty[$corner]=$(orfs -s "print-$name" | sed -n "s/^$name: //p")
    [ -f "${liberty[$corner]}" ] || fail "no $corner Liberty file in flow/config.mk"
done
setup_slacks=()
hold_slacks=()
for corner in slow fast; do
    log=$work/sta_$corner.log
    STA_LIBERTY=${liberty[$corner]} STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
        STA_SDC=$flow_dir/cal_ctrl.sdc sta -no_init -no_splash -exit "$flow_dir/sta.tcl" >"$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at the $corner corner stopped, see $log"; }
    grep -q '^Error' "$log" && fail "timing at the $corner corner reported an error, see $log"
    setup=$(sed -n 's/^corner_setup_slack_ns = \(.*\)$/\1/p' "$log")
    hold=$(sed -n 's/^corner_hold_slack_ns = \(.*\)$/\1/p' "$log")
    [[ $setup =~ ^-?[0-9]+\.[0-9]+$ && $hold =~ ^-?[0-9]+\.[0-9]+$ ]] \
        || fail "no slack read at the $corner corner, see $log"
    setup_slacks+=("$setup")
    hold_slacks+=("$hold")
done

worst() {
    printf '%s\n' "$@" | sort -g | head -n 1
}

echo "violations = $((drc_count + antenna_count))"
echo "setup_slack_ns = $(worst "${setup_slacks[@]}")"
echo "hold_slack_ns = $(worst "${hold_slacks[@]}")"
