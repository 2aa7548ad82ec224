# Paths at each corner, with the SDC's derates, on the extracted parasitics of the final report.
# tools/flow_figures.py reads these reports.
set worst [open $::env(REPORTS_DIR)/inibit_worst.rpt w]
foreach corner {slow fast} {
    foreach {check path} {setup max hold min} {
        set report $::env(REPORTS_DIR)/inibit_${check}_$corner.rpt
        report_checks -path_delay $path -corner $corner -group_path_count 1000 -endpoint_path_count 1 \
            -format full_clock_expanded -digits 4 > $report
        puts $worst "$check $corner [format %.4f [worst_slack -$path -corner $corner]]"
    }
}
close $worst
