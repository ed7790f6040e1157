# ============================================================================
#  post_cts.tcl    timing repair once the clock tree is built
# ============================================================================

# The stock repair after CTS is skipped and redone here, because the SDC must
# be read again with propagated clocks before hold is repaired at both corners.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
repair_timing_helper
detailed_placement
