# The SDC is read again on the built tree, so the port budgets move to the mean clock
# arrival before timing repair. The flow has unset SDC_FILE by now.
set ::clock_tree_built 1
source $::env(SAMDIP_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
