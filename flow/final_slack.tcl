# ------------------------------------------------------------------------------
# final_slack.tcl : worst slack of each corner in the final metrics
# ------------------------------------------------------------------------------

# The stock report gives one worst slack over both corners. This step runs in
# the flow's final session on its extracted parasitics and adds the worst
# setup and hold slack of each corner, over every path group, to the metrics
# of the finish stage and to a report beside 6_finish.rpt.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup -max hold -min} {
        set slack [sta::worst_slack -corner $corner $side]
        utl::metric_float "timing__${check}__ws__corner:$corner" $slack
        puts $report [format "%-6s %-5s %10.4f" $corner $check $slack]
    }
}
close $report
