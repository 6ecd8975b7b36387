# =============================================================================
#  slack.tcl                    worst slack of the routed trim_sar
# =============================================================================
# Reads the final database and the flow's own extraction, and prints one line
# for each corner, which model/flow_figures.py reads.

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $library
}
foreach library $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $library
}

# The SDC is read again so that the derate is the project's, whatever the
# flow wrote into 6_final.sdc.
read_sdc $::env(PROJECT_ROOT)/flow/trim_sar.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# checks
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# slack by corner
foreach corner {slow fast} {
  set setup [worst_slack -corner $corner -max]
  set hold  [worst_slack -corner $corner -min]
  puts [format "corner %s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
puts [format "antenna_nets %d" [check_antennas]]
