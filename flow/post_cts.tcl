# Timing repair after the clock tree

# The port budgets move to the tree's mean clock arrival, so we read the SDC again. Its set_load
# is timed wrongly until the parasitics are estimated again.
set ::clock_tree_built 1
source $::env(KILNREAD_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
