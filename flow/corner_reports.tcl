# ============================================================================
# corner_reports.tcl  worst paths of the final design, one corner each
# ============================================================================

# The flow's own report gives the worst path over all corners together.
foreach corner $::env(CORNERS) {
    set report $::env(REPORTS_DIR)/6_finish_$corner.rpt
    report_checks -path_delay max -scenes $corner -digits 4 > $report
    report_checks -path_delay min -scenes $corner -digits 4 >> $report
}
