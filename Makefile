# ==============================================================================
# Makefile  Towpath-MDAC build, main bench and tests
# ==============================================================================
SIGNOFF ?= signoff
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main build generated cases test signoff crossings clean

# ---- Main bench: residue at 20 MS/s, typical corner --------------------------------
all: main

main: build
	$(SIGNOFF) sim signoff/towpath.toml residue_full --corner tt --samples 0

# ---- Build from source ---------------------------------------------------------------
build: build/tp_seq.spice layout

# Generated decks are committed; this checks that they match their generators.
generated:
	@mkdir -p build/generated
	python3 benches/gen_mode_switch.py build/generated/mode_switch.sp
	python3 benches/gen_boot_pairs.py build/generated
	python3 benches/gen_held_nodes.py build/generated/held_nodes.inc
	diff -u benches/mode_switch.sp build/generated/mode_switch.sp
	diff -u benches/boot_pairs.inc build/generated/boot_pairs.inc
	diff -u benches/boot_unit_pairs.inc build/generated/boot_unit_pairs.inc
	diff -u benches/held_nodes.inc build/generated/held_nodes.inc

include mk/seq.mk
include mk/model.mk
include mk/plots.mk
include mk/settle_mismatch.mk

# ---- Layout of the amplifier core ------------------------------------------------------
# LVS compares against the schematics without their estimated wire loads (cw lines).
CORE_CELLS := cells/tp_core.spice cells/tp_ota1.spice cells/tp_ota2.spice cells/tp_cmfb.spice cells/tp_bootsw.spice

.PHONY: layout layout-png
layout: build/layout/tp_core.gds build/layout/tp_core.lvs.spice

build/layout/tp_core.gds: layout/tp_core.py $(CORE_CELLS)
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/tp_core.py $@

# The committed layout picture is generated from the drawing.
layout-png: build/layout/tp_core.gds
	$(PYTHON_EXE) doc/tp_core_layout.py $< doc/tp_core_layout.png

build/layout/tp_core.lvs.spice: $(CORE_CELLS)
	@mkdir -p build/layout
	sed '/^cw/d' $(CORE_CELLS) > $@

# ---- Tests -----------------------------------------------------------------------------
cases:
	tests/run_cases.sh

# The configurations run side by side; each log is printed when all have ended.
signoff: build
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

# The short tests run side by side ahead of the sign-off, which runs the
# sequencer bench again and would share its build files.
test: build generated
	$(MAKE) -j3 cases seq-test model-records-test
	$(MAKE) signoff

# ---- Corner crossings, outside CI: writes doc/crossings.rst ---------------------------
crossings: build
	mk/crossings.sh

clean:
	rm -rf build
