# ------------------------------------------------------------------------
# final_timing.tcl   Worst paths of each corner after extraction
# ------------------------------------------------------------------------
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        > $::env(REPORTS_DIR)/6_timing_$corner.rpt
}
