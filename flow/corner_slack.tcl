# worst setup and hold paths at each corner, derated, for the run script
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format json \
      > $::env(REPORTS_DIR)/6_slack_${corner}_${delay}.json
  }
}
