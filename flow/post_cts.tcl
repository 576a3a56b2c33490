# Timing repair on the built tree. The flow has unset SDC_FILE by now, so the constraints come
# in under a name of their own.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
