#!/bin/sh
# ============================================================================
# run_seq_tb.sh  compile and run the tp_seq testbench in Icarus
# ============================================================================
# Usage: tests/run_seq_tb.sh [--gates]
#   --gates  runs the bench on build/tp_seq_gates.v with the kit's Verilog models
#
# The exit status is 0 whenever the bench printed its figures, failed checks
# included, because signoff reads no figure from a command that exits non-zero.
# make seq-test and seq-test-gates judge the figures.

set -e
cd "$(dirname "$0")/.."
mkdir -p build

# ---- Compile ---------------------------------------------------------------
if [ "$1" = "--gates" ]; then
    models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    image=build/tp_seq_tb_gates.vvp
    iverilog -g2012 -Wno-timescale -DGATES -DFUNCTIONAL -DUNIT_DELAY=#0.05 \
        -I "$models" -o "$image" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" \
        build/tp_seq_gates.v model/tp_stage.sv tests/tp_seq_tb.sv
else
    image=build/tp_seq_tb.vvp
    iverilog -g2012 -Wall -Wno-timescale -o "$image" \
        rtl/tp_seq.sv model/tp_stage.sv tests/tp_seq_tb.sv
fi

# ---- Run -------------------------------------------------------------------
log="${image%.vvp}.log"
status=0
vvp -n "$image" > "$log" 2>&1 || status=$?
cat "$log"

if [ "$status" -ne 0 ]; then
    echo "run_seq_tb.sh: vvp exited with $status" >&2
    exit 1
fi
for figure in failures unknown_outputs; do
    if ! grep -q "^$figure = [0-9][0-9]*\$" "$log"; then
        echo "run_seq_tb.sh: the bench printed no $figure" >&2
        exit 1
    fi
done
