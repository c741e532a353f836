# ============================================================================
# tp_seq.sdc  timing constraints of the sequencer
# ============================================================================

set clock_period 50.0
set io_delay     5.0

# ---- Clock -------------------------------------------------------------------
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

# ---- Drive, load and derate ---------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.015 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- Inputs ---------------------------------------------------------------------
# pd is launched on a falling edge of clk, which gives its release half a period
# of recovery time.
set_input_delay -clock clk -clock_fall -max $io_delay [get_ports pd]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports pd]

# mode is asynchronous and is sampled by one register only, so it keeps a
# bound on its setup path and no hold check.
set_input_delay -clock clk 0.0 [get_ports mode]
set_max_delay -ignore_clock_latency 10.0 -from [get_ports mode]
set_false_path -hold -from [get_ports mode]

# ---- Outputs --------------------------------------------------------------------
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
