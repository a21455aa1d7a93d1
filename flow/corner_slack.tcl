# The finish report gives the worst path over both corners only, so the worst setup and
# hold slack of each corner is written here, on the extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner {slow fast} {
  puts $report "Corner: $corner"
  puts $report [format "worst setup slack %.4f" [sta::worst_slack -max -corner $corner]]
  puts $report [format "worst hold slack %.4f" [sta::worst_slack -min -corner $corner]]
}
close $report
