#!/bin/sh
# Icarus runs of the SAR logic (from the project's root)
# usage: [SAR_PARAMS=FILE] sh rtl/tb/run.sh sar|reset
set -u

out=build/tb
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
params=${SAR_PARAMS:-tests/cases/sar/nominal.params}

die() {
    echo "run.sh: $*" >&2
    exit 1
}

need() {
    for file in "$@"; do
        [ -f "$file" ] || die "missing $file"
    done
}

# compile OUTPUT SOURCES...
compile() {
    target=$1
    shift
    need "$@"
    iverilog -g2012 -o "$target" "$@" > "$target.log" 2>&1 || { cat "$target.log" >&2; die "iverilog failed for $target"; }
}

# A run fails on its exit code, and also on any runtime error that vvp prints and
# survives, such as an operand mismatch.
check_log() {
    if grep -qE 'ERROR|error|FATAL' "$1"; then
        cat "$1" >&2
        die "simulation error in $1"
    fi
}

command -v iverilog > /dev/null || die "iverilog not found"
command -v vvp > /dev/null || die "vvp not found"
mkdir -p $out

case "${1:-}" in
sar)
    need $params rtl/tb/front_end.svh
    compile $out/sar.vvp rtl/tb/sar_bench.sv model/sense_model.sv rtl/sar_cal.sv rtl/sim/*.sv

    # two halves of the case list, one process each
    vvp -n $out/sar.vvp +params=$params +part=0 +parts=2 > $out/sar.0.log 2>&1 &
    first=$!
    vvp -n $out/sar.vvp +params=$params +part=1 +parts=2 > $out/sar.1.log 2>&1 &
    second=$!
    status=0
    wait $first || status=1
    wait $second || status=$((status + 2))
    [ $status -eq 0 ] || { cat $out/sar.0.log $out/sar.1.log >&2; die "vvp failed (status $status)"; }

    total=0
    for part in 0 1; do
        log=$out/sar.$part.log
        check_log $log
        count=$(sed -n 's/^part [0-9]* of [0-9]*: [0-9]* cases, \([0-9]*\) failed checks$/\1/p' $log)
        [ -n "$count" ] || { cat $log >&2; die "no summary in $log"; }
        grep '^FAIL ' $log
        grep '^part ' $log
        total=$((total + count))
    done
    echo "failures = $total"
    ;;
reset)
    gates=build/sar/sar_cal_gates.v
    need $gates
    for source in rtl/sar_cal.sv rtl/synth.tcl; do
        [ $gates -nt $source ] || die "$gates is older than $source, run make sar"
    done
    compile $out/reset_rtl.vvp rtl/tb/reset_test.sv rtl/sar_cal.sv rtl/sim/*.sv
    compile $out/reset_gates.vvp rtl/tb/reset_test.sv $gates $kit/sg13g2_stdcell.v $kit/sg13g2_udp.v

    total=0
    for view in rtl gates; do
        log=$out/reset_$view.log
        vvp -n $out/reset_$view.vvp > $log 2>&1 || { cat $log >&2; die "vvp failed on the $view view"; }
        check_log $log
        count=$(sed -n 's/^unknown output bits: \([0-9]*\)$/\1/p' $log)
        [ -n "$count" ] || { cat $log >&2; die "no summary in $log"; }
        sed "s/^/$view: /" $log | grep -v '\$finish called'
        total=$((total + count))
    done
    echo "unknowns = $total"
    ;;
*)
    echo "usage: $0 sar|reset" >&2
    exit 2
    ;;
esac
