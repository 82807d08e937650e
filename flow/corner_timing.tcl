# DESIGN AT ONE CORNER
read_liberty $::env(CORNER_LIBERTY)
read_db $::env(FINAL_ODB)

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RC_RULES)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# CONSTRAINTS
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# REPORTS
check_setup -verbose
report_checks -path_delay max -group_path_count 1 -digits 4 > $::env(CORNER_SETUP_REPORT)
report_checks -path_delay min -group_path_count 1 -digits 4 > $::env(CORNER_HOLD_REPORT)
