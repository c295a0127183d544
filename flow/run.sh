#!/usr/bin/env bash
# Places and routes the phase generator's gate netlist with the stock flow,
# then prints routing violations and corner slacks as name = value lines.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
platform=ihp-sg13g2
results=$work/results/$platform/phase_gen/base
logs=$work/logs/$platform/phase_gen/base
reports=$work/reports/$platform/phase_gen/base
platform_dir=$FLOW_HOME/platforms/$platform

fail() {
    echo "flow: $*" >&2
    exit 1
}

export PROJECT_ROOT=$root
mkdir -p "$work"
cd "$work"

# The stock makefile runs from the work folder, so nothing lands in FLOW_HOME.
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"
rm -f "$work"/phase_gen_*.json
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "the flow stopped, see build/flow/flow.log"; }
[ -f "$results/6_final.odb" ] || fail "no routed database"

# The hazard test covers the synthesised gates, so the routed netlist may
# only add buffers, clones and clock loads to them.
lib=$platform_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
for view in synthesised:$root/build/logic/phase_gen_gates.v routed:$results/6_final.v; do
    yosys -q -l "$work/netlist_${view%%:*}.log" -p "read_liberty -lib $lib; read_verilog ${view#*:};
        hierarchy -check -top phase_gen; flatten; write_json $work/netlist_${view%%:*}.json" \
        || fail "yosys could not read the ${view%%:*} netlist"
done
python3 "$root/flow/compare_netlists.py" "$work/netlist_synthesised.json" "$work/netlist_routed.json" \
    || fail "the routed netlist changes the synthesised gates"

# last count of the detailed router
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in 5_2_route.log"
figures="route_violations = $violations"

for corner in slow fast; do
    case $corner in
        slow) lib=$platform_dir/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform_dir/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$reports/timing_$corner.log
    RESULTS_DIR=$results REPORT_DIR=$reports REPORT_CORNER=$corner REPORT_LIB=$lib \
        PHASE_GEN_SDC=$root/flow/constraint.sdc RCX_RULES=$platform_dir/rcx_patterns.rules \
        openroad -exit -no_init -threads 1 "$root/flow/report.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "timing at the $corner corner stopped"; }
    grep -q '^\[ERROR' "$log" && fail "errors in $log"
    for check in setup hold; do
        value=$(sed -n "s/^${check}_slack_${corner}_ns = \(-\{0,1\}[0-9][0-9]*\.[0-9]*\)$/\1/p" "$log")
        [ -n "$value" ] || fail "no $check slack at the $corner corner"
        # an empty path set reads as a huge slack
        awk -v slack="$value" 'BEGIN { exit !(slack > -1000 && slack < 1000) }' \
            || fail "$check slack at the $corner corner is $value, so no path was timed"
        figures+=$'\n'"${check}_slack_${corner}_ns = $value"
    done
done

mv "$work/netlist_routed.json" "$work/phase_gen_routed.json"
echo "$figures"
