# ============================================================================
# plots.mk  datasheet plots from tt simulations
# ============================================================================

PLOTS_BENCHES := settle_full settle_low loop_full loop_low wake
PLOTS_PYTHON  ?= python3
PLOTS_VENV    := build/plots/venv

.PHONY: plots

# ---- Python with matplotlib, kept out of CI -------------------------------------
$(PLOTS_VENV)/ready:
	rm -rf $(PLOTS_VENV)
	$(PLOTS_PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install --quiet matplotlib
	touch $@

# ---- Plots ---------------------------------------------------------------------
# signoff writes each bench's deck and start-up file; doc/plots.py reruns the
# decks with their waveforms written out, three at a time.
plots: build layout-png $(PLOTS_VENV)/ready
	rm -rf build/plots/sim build/plots/png
	$(SIGNOFF) sim signoff/towpath.toml $(PLOTS_BENCHES) --corner tt --out build/plots/sim -j 3
	$(PLOTS_VENV)/bin/python doc/plots.py build/plots/sim build/plots/png doc $(PLOTS_BENCHES)
