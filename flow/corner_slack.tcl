# ----------------------------------------------------------------------
# corner_slack.tcl   Worst setup and hold slack at each corner
# ----------------------------------------------------------------------
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set ends [find_timing_paths -path_delay $delay -scenes $corner \
                      -sort_by_slack -group_path_count 1]
        if {![llength $ends]} {
            error "no $check path at corner $corner"
        }
        set slack [sta::format_time [[lindex $ends 0] slack] 4]
        puts $report [format "%-6s %-5s %s" $corner $check $slack]
    }
}

close $report
