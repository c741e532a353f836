# ============================================================================
# model.mk  real-number model records and their tests
# ============================================================================

CORNER ?= tt

.PHONY: model-records model-records-test

# ---- Records at one corner, outside CI: writes doc/model_records.rst ---------
model-records: build
	CORNER=$(CORNER) SIGNOFF=$(SIGNOFF) mk/model_records.sh

# ---- Tests -------------------------------------------------------------------
model-records-test:
	tests/run_model_params.sh
	tests/run_model_records_tb.sh
