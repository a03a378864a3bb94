# CORNER SLACK
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach scene [get_scenes] {
  foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $scene] $delay]
    puts $report [format "%s %s %.4f" $scene $check [expr {$slack * 1e9}]]
  }
}
close $report

# The report step would now draw its images. We stop here instead, because the image script stops on
# the clock tree's dummy load and leaves the GUI waiting, and the images are not needed.
exit
