# ==============================================================================
# post_cts.tcl   Timing repair against the built clock tree
# ==============================================================================

# SDC_FILE is unset by this stage, so the SDC comes under a name of its own.
set ::clock_tree_built 1
source $::env(VITORA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
