# ==========================================================================
# antenna.tcl : antenna repair after global routing
# ==========================================================================

# The margin covers the wire that detailed routing adds to a global route.
repair_antennas -ratio_margin 50 -iterations 5
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
