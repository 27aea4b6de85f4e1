# ---------------------------------------------------------------------------
# seq_sta.tcl          Routed timing of the sequencer at both corners
# ---------------------------------------------------------------------------

# Design and parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db   $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc  $::env(SEQ_ROOT)/flow/tresa_seq.sdc
set_propagated_clock [all_clocks]

# Worst paths for the log
check_setup -verbose
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock -digits 3
    report_checks -path_delay min -corner $corner -format full_clock -digits 3
}

# Figures
foreach corner {slow fast} {
    puts [format "sta %s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
    puts [format "sta %s hold %.4f"  $corner [sta::worst_slack -min -corner $corner]]
}
