# ============================================================================
# tp_seq_sta.tcl  routed-layout slack of tp_seq, one corner a session
# ============================================================================

read_db    $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_spef  $::env(SEQ_SPEF)
read_sdc   $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

report_checks -unconstrained -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
