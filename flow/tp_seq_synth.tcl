# ============================================================================
# tp_seq_synth.tcl  Yosys synthesis of tp_seq onto sky130_fd_sc_hd
# ============================================================================

yosys -import

set lib_dir  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set lib      $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir  [expr {[info exists ::env(OUT_DIR)] ? $::env(OUT_DIR) : "build"}]

# Multi-supply and probe cells stay out, as in the stock flow
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate*}

# Read and elaborate
read_liberty -lib $lib
read_slang rtl/tp_seq.sv --top tp_seq
hierarchy -check -top tp_seq

# Generic synthesis
synth -top tp_seq -flatten
select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH*} {t:$_DLATCHSR*}

# Technology mapping
dfflibmap -liberty $lib {*}$dont_use
opt -purge
abc -liberty $lib {*}$dont_use
opt -purge

# bias_pd follows pd through a buffer, not as a bare wire between ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
yosys rename -enumerate -pattern u%

check -assert -noinit
stat -liberty $lib

file mkdir $out_dir
write_verilog -noattr $out_dir/tp_seq_gates.v
write_json $out_dir/tp_seq.json
