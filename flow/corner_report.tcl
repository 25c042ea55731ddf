# CORNER SLACKS
# The flow's own metrics give the worst slack over both corners, so each
# corner's worst setup and hold path is written out for the bench.
set corner_report [open [file join $::env(REPORTS_DIR) 6_corner_slack.rpt] w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack]
    if { [llength $ends] == 0 } {
      puts $corner_report "$corner $check none"
      continue
    }
    set worst [lindex $ends 0]
    puts $corner_report [format "%s %s %s %s" $corner $check \
      [sta::format_time [$worst slack] 4] [get_full_name [[$worst path] pin]]]
  }
}
close $corner_report

# DESIGN AREA
# report_metrics is skipped, so the finish stage's cell count and core area
# are written here for the bench.
report_design_area_metrics
