# ----------------------------------------------------------------------------
# final_report.tcl -- antenna count and slack of each corner after routing
# ----------------------------------------------------------------------------
set reports $::env(REPORTS_DIR)

# Figures
set figures [open $reports/6_sequencer_figures.rpt w]
puts $figures "antenna_nets [check_antennas -report_file $reports/6_antenna.rpt]"
foreach corner $::env(CORNERS) {
    puts $figures "setup $corner [format %.4f [worst_slack -corner $corner -max]]"
    puts $figures "hold $corner [format %.4f [worst_slack -corner $corner -min]]"
}
close $figures

# Worst paths of each corner
foreach corner $::env(CORNERS) {
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        -fields {slew cap fanout} -digits 3 > $reports/6_paths_$corner.rpt
}
