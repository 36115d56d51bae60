# timing repair on the built tree, with the constraints read again so that clocks propagate
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
repair_timing_helper
detailed_placement
