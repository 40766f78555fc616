# Worst slack of each corner on its own, since the stock report takes the worst of both
set report [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -scene $corner -max]
    set hold [sta::worst_slack -scene $corner -min]
    puts $report [format "corner %s setup_slack %.4f hold_slack %.4f" $corner $setup $hold]
}
close $report

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            -fields {slew cap fanout} >> $::env(REPORTS_DIR)/6_finish_corners_paths.rpt
    }
}
