#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=$root/build/seqflow
results=$work/results/sky130hd/watrail_seq/base
logs=$work/logs/sky130hd/watrail_seq/base
reports=$work/seqflow
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "seqflow: $*" >&2
    exit 1
}

# stock flow to the final report
rm -rf "$work"
mkdir -p "$reports"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; fail "the flow failed, see $work/flow.log"; }

# own timing and power sessions on the routed design
export SEQFLOW_RESULTS=$results SEQFLOW_REPORTS=$reports SEQFLOW_SDC=$root/flow/watrail_seq.sdc
export SEQFLOW_SLOW_LIB=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export SEQFLOW_FAST_LIB=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib
for step in timing power; do
    SEQFLOW_STEP=$step openroad -no_init -threads 2 -exit flow/seqflow_report.tcl \
        > "$reports/$step.log" 2>&1 || { tail -n 20 "$reports/$step.log" >&2; fail "the $step session failed"; }
done

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'

worst_slack() {
    local report=$reports/$1.rpt value
    [[ -s $report ]] || fail "$report is missing or empty"
    value=$(awk '$2 == "slack" && $3 ~ /^\((MET|VIOLATED)\)$/ { print $1 }' "$report" | sort -g | head -n 1)
    [[ $value =~ $number ]] || fail "no slack in $report"
    echo "$value"
}

setup_slow=$(worst_slack setup_slow)
setup_fast=$(worst_slack setup_fast)
hold_slow=$(worst_slack hold_slow)
hold_fast=$(worst_slack hold_fast)

# the detailed router's last count
route_log=$logs/5_2_route.log
[[ -s $route_log ]] || fail "$route_log is missing"
violations=$(sed -n 's/.*Number of violations = \([0-9]\+\).*/\1/p' "$route_log" | tail -n 1)
[[ $violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"

# leakage column of the Total row, in W
power=$reports/power_fast.rpt
[[ -s $power ]] || fail "$power is missing or empty"
leakage=$(awk '$1 == "Total" && NF >= 5 { print $4; exit }' "$power")
[[ $leakage =~ $number ]] || fail "no total leakage in $power"

minimum() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

echo "setup_slack_ns = $(minimum "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(minimum "$hold_slow" "$hold_fast")"
echo "setup_slack_slow_ns = $setup_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_slow_ns = $hold_slow"
echo "hold_slack_fast_ns = $hold_fast"
echo "route_violations = $violations"
awk -v watts="$leakage" 'BEGIN { printf "leakage_fast_nw = %.4g\n", watts * 1e9 }'
