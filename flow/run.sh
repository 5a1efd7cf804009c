#!/bin/sh
# SAR logic through the stock OpenROAD flow, from the project's root
set -eu

test -f flow/config.mk || { echo "flow/run.sh: run it from the project's root" >&2; exit 2; }
root=$(pwd)
out=$root/build/flow
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME PDK_ROOT

# Called from make, the flow's own make must not inherit the caller's flags and variables.
unset MAKEFLAGS MFLAGS MAKELEVEL

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# With HOME empty, Yosys writes its history to /.local, so the tools get a HOME of their own.
rm -rf "$out"
mkdir -p "$out/home"
HOME=$out/home
export HOME

# Flow
echo "flow: running ORFS, log in build/flow/flow.log"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES=2 > "$out/flow.log" 2>&1 || fail "the flow failed, see build/flow/flow.log"
echo "flow: finished in $(($(date +%s) - start)) s"

logs=$out/logs/ihp-sg13g2/sar_cal/base
reports=$out/reports/ihp-sg13g2/sar_cal/base
results=$out/results/ihp-sg13g2/sar_cal/base

# One number from a metrics file of the flow
# A key that a stage records twice (the antenna check before and after repair) counts by its
# last value, as a JSON reader takes it.
metric() {
    test -f "$1" || fail "missing $1"
    value=$(awk -v key="\"$2\":" '$1 == key { sub(/,$/, "", $2); last = $2; found++ }
        END { if (!found) exit 1; print last }' "$1") || fail "no $2 in $1"
    case $value in
        ''|*[!0-9.eE+-]*) fail "$2 in $1 is not a number: $value" ;;
    esac
    echo "$value"
}

# Worst slack of one check over both corners
worst_slack() {
    test -f "$reports/6_corner_slack.rpt" || fail "missing $reports/6_corner_slack.rpt"
    awk -v check="$1" '
        NF != 3 || $3 !~ /^-?[0-9]+(\.[0-9]+)?$/ { bad = 1 }
        $1 == check {
            seen[$2] = 1
            if (!found || $3 + 0 < worst) worst = $3 + 0
            found = 1
        }
        END {
            if (bad || !seen["slow"] || !seen["fast"]) exit 1
            printf "%.4f\n", worst
        }' "$reports/6_corner_slack.rpt" || fail "no $1 slack at both corners in 6_corner_slack.rpt"
}

# Hand-instantiated cells and the register count
for cell in "sg13g2_nand2_1 clock_stop" "sg13g2_lgcp_1 clock_gate" "sg13g2_nor2_1 strobe"; do
    grep -q "^ *$cell (" "$results/6_final.v" || fail "$cell is not in the final netlist"
done
registers=$(grep -c '^ *sg13g2_s\{0,1\}df' "$results/6_final.v") || true
test "$registers" -le 16 || fail "$registers flip-flops, more than 16"

setup=$(worst_slack setup)
hold=$(worst_slack hold)
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
antenna=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
slew=$(metric "$logs/6_report.json" finish__timing__drv__max_slew)
capacitance=$(metric "$logs/6_report.json" finish__timing__drv__max_cap)
fanout=$(metric "$logs/6_report.json" finish__timing__drv__max_fanout)
for count in "$drc" "$antenna" "$slew" "$capacitance" "$fanout"; do
    case $count in
        *[!0-9]*) fail "violation count $count is not a whole number" ;;
    esac
done

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna + slew + capacitance + fanout))"
