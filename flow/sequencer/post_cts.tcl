# port budgets against the built tree
# The SDC is read again once the tree exists, so that the output delays count
# from the registers' mean clock arrival before the timing is repaired.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
