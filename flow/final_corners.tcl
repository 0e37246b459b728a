# ============================================================================
# final_corners.tcl    Routed slack at each Liberty corner
# ============================================================================

# The finish metrics give only the worst over both corners, so each corner's
# own worst setup and hold slack is written beside them.
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set stream [open $report w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -scene $corner -max]
    set hold  [sta::worst_slack -scene $corner -min]
    puts $stream [format "corner %-6s setup_ns %10.4f  hold_ns %10.4f" $corner $setup $hold]
}
close $stream
