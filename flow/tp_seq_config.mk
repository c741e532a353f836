# ============================================================================
# tp_seq_config.mk  stock-flow design configuration of tp_seq
# ============================================================================

export DESIGN_NAME        = tp_seq
export DESIGN_NICKNAME    = tp_seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/tp_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_ROOT)/flow/tp_seq.sdc
export SEQ_SDC            = $(SEQ_ROOT)/flow/tp_seq.sdc

# ---- Corners --------------------------------------------------------------------
SEQ_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# ---- Floorplan ------------------------------------------------------------------
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5 5 55 55
export PLACE_DENSITY      = 0.45

# ---- Timing repair --------------------------------------------------------------
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/tp_seq_post_cts.tcl
