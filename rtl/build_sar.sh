#!/bin/sh
# Builds the SAR logic: the d_cosim library and the gate netlist as kit cells
# usage: rtl/build_sar.sh cosim|gates   (from the project's root)
set -e

out=build/sar
mkdir -p $out

case "$1" in
cosim)
    # vlnggen names its output after a .v source, so with .sv sources it writes .so,
    # which is renamed. --x-initial-edge applies a reset held low from time zero.
    rm -rf $out/cosim
    mkdir -p $out/cosim
    (cd $out/cosim && ngspice vlnggen -- -Wall --x-initial-edge --top-module sar_cosim \
        ../../../rtl/sar_cosim.sv ../../../rtl/sar_cal.sv ../../../rtl/sim/*.sv \
        > vlnggen.log 2>&1) || { cat $out/cosim/vlnggen.log; exit 1; }
    test -f $out/cosim/.so || { cat $out/cosim/vlnggen.log; exit 1; }
    mv $out/cosim/.so $out/sar_cosim.so
    ;;
gates)
    yosys -q -l $out/synth.log -c rtl/synth.tcl
    "${PYTHON:-python3}" rtl/gates_to_spice.py $out/sar_cal_gates.v \
        "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" \
        $out/sar_cal_gates.spice --subckt sar_cal_gates
    ;;
*)
    echo "usage: $0 cosim|gates" >&2
    exit 2
    ;;
esac
