# Sequencer timing repair after the clock tree

# Read the constraints again, so that the port budgets follow the built tree.
# The flow has dropped SDC_FILE by this step, so the path comes as SEQUENCER_SDC.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
