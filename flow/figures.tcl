# Worst slack at each corner
# One line for each corner and check, from the routed design with extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set worst ""
        foreach path [find_timing_paths -path_delay $delay -scenes $corner] {
            set slack [get_property $path slack]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
        if {$worst ne ""} { puts $report "$check $corner [format %.4f $worst]" }
    }
}
close $report
