# Worst slack at each corner of the routed design
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner check slack_ns"
foreach corner $::env(CORNERS) {
    puts $report [format "%s setup %.4f" $corner [worst_slack -max -corner $corner]]
    puts $report [format "%s hold %.4f" $corner [worst_slack -min -corner $corner]]
}
close $report
