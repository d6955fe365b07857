#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow, then OpenSTA on the final design at slow and fast
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export PROJECT_ROOT=$root PYTHONDONTWRITEBYTECODE=1

# flow, from scratch
cd "$work"
rm -rf logs objects reports results
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > flow.log 2>&1; then
    tail -n 30 flow.log
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

results=$work/results/sky130hd/wake/base
reports=$work/reports/sky130hd/wake/base
logs=$work/logs/sky130hd/wake/base

fail() {
    echo "$1" >&2
    exit 1
}

# routing DRC and antenna violations
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing DRC report"
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
logged=$(sed -n 's/.*Number of violations = \([0-9]*\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ "$logged" = "$drc" ] || fail "routing DRC report ($drc) and route log (${logged:-none}) disagree"
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna count in 5_2_route.log"

# worst slack of each corner, one OpenSTA session each
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in ss_100C_1v60 ff_n40C_1v95; do
    cat > "sta_$corner.tcl" <<TCL
read_liberty $lib/sky130_fd_sc_hd__$corner.lib
read_verilog $results/6_final.v
link_design wake
read_spef $results/6_final.spef
read_sdc $root/flow/wake.sdc
set_propagated_clock [all_clocks]
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
TCL
    sta -no_init -no_splash -exit "sta_$corner.tcl" > "sta_$corner.log" 2>&1 || fail "OpenSTA failed at $corner"
done

slack() {
    awk -v kind="$1" '$1 == kind && $2 ~ /^-?[0-9.]+$/ { print $2; found++ }
        END { if (found != 2) exit 1 }' sta_*.log | sort -g | head -n 1
}
setup=$(slack setup) || fail "setup slack not found in the OpenSTA logs"
hold=$(slack hold) || fail "hold slack not found in the OpenSTA logs"

echo "violations = $((drc + antenna))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
