# ----------------------------------------------------------------------------
# corners.tcl  Worst setup and hold paths at each corner
# ----------------------------------------------------------------------------

# The stock finish report gives the worst path over all corners, so each
# corner's own worst paths are written here, one block a corner and check.
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -scenes $corner -path_delay $delay -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}
