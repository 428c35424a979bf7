# =============================================================================
# readyref_sequencer_corners.tcl  worst slack at each corner
# =============================================================================

# The flow's own report gives only the worst slack over both corners, so
# each corner's figure is written beside it, from the same extracted session.
set file [open $::env(REPORTS_DIR)/6_finish_corners.rpt w]
foreach corner $::env(CORNERS) {
    puts $file "Corner: $corner"
    foreach side {max min} {
        puts $file "worst slack $side [format %.4f [worst_slack -corner $corner -$side]]"
    }
}
close $file
