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
# run_seq_tb.sh passes whenever the bench prints its figures, so these targets
# fail on any failed check or unknown output themselves.
SEQ_JUDGE = awk '/^(failures|unknown_outputs) = / { seen++; if ($$3 != 0) bad = 1 } \
	END { if (seen != 2 || bad) { print "seq: the bench failed"; exit 1 } }'

seq-test:
	tests/run_seq_tb.sh
	@$(SEQ_JUDGE) build/tp_seq_tb.log

seq-test-gates: build/tp_seq_gates.v
	tests/run_seq_tb.sh --gates
	@$(SEQ_JUDGE) build/tp_seq_tb_gates.log

# ---- Stock OpenROAD flow ---------------------------------------------------------
seq-flow:
	flow/run_seq_flow.sh

.PHONY: seq-test seq-test-gates seq-flow
