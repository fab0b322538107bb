# ============================================================================
# post_cts.tcl    timing repair once the clock tree is built
# ============================================================================

# The port delays count from the tree's mean clock arrival, so the SDC is
# read again now that the tree exists, and only then is timing repaired.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
