# ------------------------------------------------------------------------------
# corner_reports.tcl    Worst slack at each corner and logic area
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set report [open $::env(REPORTS_DIR)/6_corner_$corner.rpt w]
    puts $report "corner         $corner"
    puts $report "setup_slack_ns [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
    puts $report "hold_slack_ns  [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
    close $report
}

set report [open $::env(REPORTS_DIR)/6_area.rpt w]
puts $report "design_area_um2 [format %.2f [expr {[rsz::design_area] * 1e12}]]"
close $report
