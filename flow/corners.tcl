# ==========================================================================
# corners.tcl : slack, area and power of the routed logic
# ==========================================================================

# Sourced at the end of the stock final report, where 6_final.spef is
# loaded for both corners.

set report_file $::env(REPORTS_DIR)/6_corners.rpt
close [open $report_file w]

proc report_text { text } {
  upvar 1 report_file report_file
  set channel [open $report_file a]
  puts $channel $text
  close $channel
}

proc report_value { name value } {
  upvar 1 report_file report_file
  report_text [format "%-16s %s" $name $value]
}

# ---------------------------------------------------------------- slack
# Each corner is timed with its own bound on mod.
source $::env(ULLFRACN_ROOT)/flow/modulus.tcl
set_propagated_clock [all_clocks]
set div_period [get_property [get_clocks div_clk] period]

foreach corner $::env(CORNERS) {
  set_output_delay -max [expr {$div_period - [mod_settled_ns $corner]}] -clock div_clk \
    [get_ports {mod[*]}]
  report_text "Corner: $corner"
  report_value setup_slack_ns [format "%.4f" [sta::worst_slack -scene $corner -max]]
  report_value hold_slack_ns  [format "%.4f" [sta::worst_slack -scene $corner -min]]
}

# ---------------------------------------------------------------- area
set cell_area  0
set cell_count 0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master getType] ne "CORE" } {
    continue
  }
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
  incr cell_count
}
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]

report_text "Cells"
report_value cell_count    $cell_count
report_value cell_area_um2 [format "%.1f" [expr {double($cell_area) / $dbu / $dbu}]]

# ---------------------------------------------------------------- power at lock
# In lock div_clk runs at the reference rate, so both clocks are set to
# 50 MHz for power. Inputs toggle at 10% of the clock rate, and OpenSTA
# propagates that activity through the logic.
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
create_clock -name div_clk -period 20.0 [get_ports div_clk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1

foreach corner $::env(CORNERS) {
  report_text "Power at 50 MHz: $corner"
  report_power -scene $corner >> $report_file
}

puts "Corner report written to $report_file"
