#!/usr/bin/env bash
# ==============================================================================
# run_model_records_tb.sh  short known-answer run of the records testbench
# ==============================================================================
# Without noise, the worst residue error of a coarse sweep in full mode is the
# static gain error at 0.8 V, 0.8 / (1 + A0 F).
set -u
cd "$(dirname "$0")/.."
mkdir -p build/model_records_test
vvp_file=build/model_records_test/records.vvp
log=build/model_records_test/transfer_full.log

iverilog -g2012 -Wall -o "$vvp_file" model/tp_stage.sv model/tp_stage_records_tb.sv ||
  { echo "FAIL records testbench: build"; exit 1; }
vvp -n "$vvp_file" +full_a0_db=84 +full_fb=0.165 +full_vn_rms=0 +test=transfer +low=0 +step_uv=100000 > "$log" 2>&1 ||
  { echo "FAIL records testbench: run (see $log)"; exit 1; }

got=$(sed -n 's/^worst_mv = \([-+0-9.eE]*\)$/\1/p' "$log")
want=$(awk 'BEGIN { t0 = 10 ^ (84 / 20) * 0.165; printf "%.6f", 800 / (1 + t0) }')
if [ -n "$got" ] && awk -v g="$got" -v w="$want" 'BEGIN { d = g - w; exit !(d < 0.01 * w && -d < 0.01 * w) }'; then
  echo "pass records testbench: worst_mv = $got, gain error $want"
else
  echo "FAIL records testbench: worst_mv = ${got:-none}, expected $want (see $log)"
  exit 1
fi
