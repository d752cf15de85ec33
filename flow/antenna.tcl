# ==========================================================================
# antenna.tcl : antenna repair after global routing
# ==========================================================================

# The margin covers the wire that detailed routing adds to a global route.
# Diodes alone are used: a jumper that global routing plans is not always
# the route that detailed routing draws, and one such net left a violation
# after detailed routing at margins of 50% and 70%.
repair_antennas -ratio_margin 50 -diode_only -iterations 5
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas.log
