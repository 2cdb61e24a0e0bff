# DESIGN
read_db $::env(RESULTS_DIR)/5_route.odb
define_corners slow fast
foreach library $::env(SLOW_LIB_FILES) { read_liberty -corner slow $library }
foreach library $::env(FAST_LIB_FILES) { read_liberty -corner fast $library }
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The platform's rules hold one nominal corner, so both Liberty corners get the same SPEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/6_timing.spef
read_spef $::env(RESULTS_DIR)/6_timing.spef

# SLACK
# Recovery and removal of the synchronised reset count as setup and hold.
set sta_recovery_removal_checks_enabled 1
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -fields {slew cap fanout} -digits 3 \
    > $::env(REPORTS_DIR)/6_timing_setup_$corner.rpt
  report_checks -corner $corner -path_delay min -fields {slew cap fanout} -digits 3 \
    > $::env(REPORTS_DIR)/6_timing_hold_$corner.rpt
  puts [format "corner %s setup_slack_ns = %.4f" $corner [worst_slack -corner $corner -max]]
  puts [format "corner %s hold_slack_ns = %.4f" $corner [worst_slack -corner $corner -min]]
}
