# Worst slack at each corner

# report_worst_slack takes no corner in this OpenSTA, so ask each scene directly
set report_file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check path_delay} {setup max hold min} {
    puts $report_file "$corner $check [sta::format_time [sta::worst_slack_scene $scene $path_delay] 4]"
  }
}
close $report_file
