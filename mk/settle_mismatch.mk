# ============================================================================
# settle_mismatch.mk  full-mode settling over mismatch samples
# ============================================================================

.PHONY: settle-mismatch

# ---- Record at ss_hot, outside CI: writes doc/settle_mismatch.rst -----------
settle-mismatch: build
	SIGNOFF=$(SIGNOFF) mk/settle_mismatch.sh
