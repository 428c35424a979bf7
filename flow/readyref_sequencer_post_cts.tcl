# =============================================================================
# readyref_sequencer_post_cts.tcl  timing repair against the built tree
# =============================================================================

# Constraints again
# The output budgets count from the mean clock arrival, which exists only
# now, so the SDC is read again before the timing repair that the flow's own
# CTS step skips.
set ::clock_tree_built 1
read_sdc $::env(READYREF_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
source $::env(READYREF_PADDING)
detailed_placement
check_placement -verbose
