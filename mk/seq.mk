# ============================================================================
# seq.mk  tp_seq netlist, testbench and flow targets
# ============================================================================

SEQ_PORTS      := clk pd mode sw_en hold1 pre lowp bias_pd ready
SEQ_CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SEQ_PYTHON     ?= python3

# ---- Synthesis ---------------------------------------------------------------
build/tp_seq.json build/tp_seq_gates.v &: rtl/tp_seq.sv flow/tp_seq_synth.tcl
	@mkdir -p build
	OUT_DIR=build yosys -q -l build/tp_seq_synth.log -c flow/tp_seq_synth.tcl

build/tp_seq.spice: build/tp_seq.json flow/gates_to_spice.py
	$(SEQ_PYTHON) flow/gates_to_spice.py $< $(SEQ_CELL_SPICE) --top tp_seq \
	    --ports "$(SEQ_PORTS)" \
	    --banner "tp_seq.spice  sequencer gates on sky130_fd_sc_hd, generated" > $@.tmp
	mv $@.tmp $@

# ---- Testbenches ---------------------------------------------------------------
seq-test:
	tests/run_seq_tb.sh

seq-test-gates: build/tp_seq_gates.v
	tests/run_seq_tb.sh --gates

# ---- Stock OpenROAD flow ---------------------------------------------------------
seq-flow:
	flow/run_seq_flow.sh

.PHONY: seq-test seq-test-gates seq-flow
