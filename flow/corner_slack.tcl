# Worst slack at each corner

# Write setup and hold apart for each corner, because the flow's own report takes the worst of both.
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
foreach corner $::env(CORNERS) {
    puts $report "corner $corner"
    puts $report [format "setup %.4f" [sta::worst_slack -corner $corner -max]]
    puts $report [format "hold %.4f" [sta::worst_slack -corner $corner -min]]
}
close $report

# append the worst paths for the reader
foreach corner $::env(CORNERS) {
    report_checks -scenes $corner -path_delay min_max -format full_clock_expanded >> $path
}
