# Final slack per corner and routing checks

set report_file [file join $::env(REPORTS_DIR) 6_checks.rpt]
set report [open $report_file w]

# Write the worst slack of each corner in ns
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "$corner setup [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts $report "$corner hold [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}

# Count signal nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets $unrouted"

# Check antennas on the final layout
set antenna_nets [check_antennas -report_file [file join $::env(REPORTS_DIR) 6_antennas.log]]
puts $report "antenna_nets $antenna_nets"

close $report
puts "Wrote $report_file"
