# =============================================================================
# final_report.tcl  -  worst slack at each corner into the finish report
# =============================================================================

# The stock report gives the worst slack over both corners together, so the
# final step also writes each corner's own, on the routed parasitics.
set report [open $::env(REPORTS_DIR)/6_finish.rpt a]
puts $report "\n=========================================================================="
puts $report "finish worst slack by corner"
puts $report "--------------------------------------------------------------------------"
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e9}]
    set hold  [expr {[sta::worst_slack_scene $scene min] * 1e9}]
    puts $report [format "corner %-6s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $report
