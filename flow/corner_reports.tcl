# ============================================================================
# corner_reports.tcl  -  Final timing report of each Liberty corner
# ============================================================================

foreach corner $::env(CORNERS) {
    set summary $::env(REPORTS_DIR)/6_timing_$corner.rpt
    set paths   $::env(REPORTS_DIR)/6_paths_$corner.rpt

    report_checks -scenes $corner -path_delay max -format end -digits 3 > $summary
    report_checks -scenes $corner -path_delay min -format end -digits 3 >> $summary

    report_checks -scenes $corner -path_delay max -format full_clock_expanded > $paths
    report_checks -scenes $corner -path_delay min -format full_clock_expanded >> $paths
    report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
}
