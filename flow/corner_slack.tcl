# Worst setup and hold slack at each corner, which the flow's own reports give only over all corners
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check side} {setup max hold min} {
        set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
        puts $report [format "%s %s %.4f" $check $corner $slack]
    }
}
close $report
