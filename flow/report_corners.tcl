# each corner's worst setup and hold paths after routing, with the constraints as timed
set report $::env(REPORTS_DIR)/6_corners.rpt
set file [open $report w]
puts $file "design $::env(DESIGN_NAME)"
close $file

foreach corner $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    set file [open $report a]
    puts $file "\n=== $check $corner"
    close $file
    report_checks -scenes $corner -path_delay $side -group_path_count 1 -format full_clock_expanded \
      -digits 4 >> $report
  }
}

write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corners.sdc
