# ============================================================================
# post_cts.tcl  Clocks read again and propagated, then timing repair
# ============================================================================

# The clocks were set aside for the tree step. Once read again, the SDC's
# port delays count from the propagated clocks.
set ::clocks_propagated 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
