# Worst slack at each corner

set corner_report $::env(REPORTS_DIR)/6_corners.rpt
sta::redirect_file_begin $corner_report
report_units
foreach corner $::env(CORNERS) {
  puts "corner $corner"
  puts "setup"
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4
  puts "hold"
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4
}
sta::redirect_file_end
