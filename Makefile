# ==============================================================================
# Makefile  Towpath-MDAC build, main bench and tests
# ==============================================================================
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main build cases test signoff clean

# ---- Main bench: residue at 20 MS/s, typical corner --------------------------------
all: main

main: build
	$(SIGNOFF) sim signoff/towpath.toml residue_full --corner tt

# ---- Build from source ---------------------------------------------------------------
build: build/tp_seq.spice benches/mode_switch.sp

benches/mode_switch.sp: benches/gen_mode_switch.py
	python3 $<

include mk/seq.mk

# ---- Tests -----------------------------------------------------------------------------
cases:
	tests/run_cases.sh

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; $(SIGNOFF) run $$config || exit 1; done

test: build cases seq-test signoff

clean:
	rm -rf build
