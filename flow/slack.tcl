# routed slack per corner, for the bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach path {max min} {
        set slack [sta::time_ui_sta [worst_slack -corner $corner -$path]]
        puts $report [format "%s %s %.6f" $corner $path [expr {$slack * 1e9}]]
    }
}
close $report
