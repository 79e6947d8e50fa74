#------------------------------------------------------------------------------
# corner_slack.tcl
# Worst setup and hold slack of each corner
#------------------------------------------------------------------------------

# The flow's own metrics keep only the worst over all corners, so this hook
# of the final report writes each corner's slack beside them.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report [format "%-8s %-6s %s" corner check slack_ns]

foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    set slack [expr {[sta::worst_slack_scene $scene $min_max] * 1e9}]
    puts $report [format "%-8s %-6s %.4f" $corner $check $slack]
  }
}

close $report
