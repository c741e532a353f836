#!/bin/sh
# ============================================================================
# run_seq_tb.sh  compile and run the tp_seq testbench in Icarus
# ============================================================================
# Usage: tests/run_seq_tb.sh [--gates]
#   --gates  runs the bench on build/tp_seq_gates.v with the kit's Verilog models

set -e
cd "$(dirname "$0")/.."
mkdir -p build

if [ "$1" = "--gates" ]; then
    models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    iverilog -g2012 -Wno-timescale -DGATES -DFUNCTIONAL -DUNIT_DELAY=#0.05 \
        -I "$models" -o build/tp_seq_tb_gates.vvp \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
        build/tp_seq_gates.v tests/tp_seq_tb.sv
    exec vvp -n build/tp_seq_tb_gates.vvp
fi

iverilog -g2012 -Wall -Wno-timescale -o build/tp_seq_tb.vvp rtl/tp_seq.sv tests/tp_seq_tb.sv
exec vvp -n build/tp_seq_tb.vvp
