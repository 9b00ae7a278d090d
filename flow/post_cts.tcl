# Timing repair after the clock tree
# The SDC is read again so that the port budgets count from the mean clock arrival.
set ::clock_tree_built 1
source $::env(KT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
