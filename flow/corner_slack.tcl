# =============================================================================
# corner_slack.tcl: worst slack of each corner after the final report
# =============================================================================
# The stock report gives the worst over both corners, so each corner is
# written on its own line as well. OpenSTA returns seconds.

set corner_report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set channel [open $corner_report w]
foreach corner_name $::env(CORNERS) {
    set scene [sta::find_scene $corner_name]
    set setup [expr {[sta::worst_slack_scene $scene max] * 1e12}]
    set hold  [expr {[sta::worst_slack_scene $scene min] * 1e12}]
    puts $channel [format "corner %s setup_ps %.2f hold_ps %.2f" $corner_name $setup $hold]
}
close $channel
