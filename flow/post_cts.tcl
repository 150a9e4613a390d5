# After the clock tree: port budgets, then timing repair
# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), so that the budgets count from the tree.

# Constraints again, with the tree built
set ::clock_tree_built 1
if {![info exists ::env(ARMORLANE_SDC)] || ![file readable $::env(ARMORLANE_SDC)]} {
    error "post_cts: ARMORLANE_SDC names no readable constraints file"
}
puts "post_cts: sourcing $::env(ARMORLANE_SDC) with the tree built"
source $::env(ARMORLANE_SDC)

# Timing repair and legalisation
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
