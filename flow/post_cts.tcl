# after the tree: timing repair on its port budgets, then M2 kept for pin access

set ::clock_tree_built 1
source $::env(ARKPEAK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

# Global routing takes its layer adjustments from the database. With nine tenths of M2 held
# back, the guides cross the router's tiles on M4 rather than between the M2 pin pads.
set_global_routing_layer_adjustment M2 0.9
