# worst setup and hold slack of each corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  set libraries [lmap library $::env([string toupper $corner]_LIB_FILES) { file tail $library }]
  puts $report [format "%s setup_slack_ns %.4f hold_slack_ns %.4f liberty %s" $corner $setup $hold [join $libraries ,]]
}
close $report
