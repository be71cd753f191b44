# Slack at each corner

# Record setup and hold slack of every corner
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [worst_slack -corner $corner -min]
}

# Write the worst paths behind them
set report $::env(REPORTS_DIR)/6_corner_checks.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap input net fanout} >> $report
  }
}
