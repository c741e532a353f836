# ============================================================================
# tp_seq_post_cts.tcl  timing repair after the clock tree is built
# ============================================================================

# The SDC is read again so that port delays count from the built tree.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
