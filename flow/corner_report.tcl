# ============================================================================
#  corner_report.tcl    worst slack at each Liberty corner
# ============================================================================

# The SDC is read once more with the clock propagated, so the figures stand on
# the constraints and 5% derate of constraint.sdc whatever write_sdc kept.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
sta::set_recovery_removal_checks_enabled 1

# worst_slack_scene gives seconds, the report gives ns
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [expr {[sta::worst_slack_scene $scene $min_max] * 1e9}]
        puts $report [format "corner %-4s %-5s worst_slack %.4f" $corner $check $slack]
    }
}
close $report

# paths behind the figures
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $paths
    report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $paths
}
