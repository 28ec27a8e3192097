# Repair after the clock tree

# Reload the constraints so that the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(SEQ_SDC)
estimate_parasitics -placement

repair_timing_helper

# Legalise the repair buffers
source [file join [file dirname $::env(SEQ_SDC)] padding.tcl]
detailed_placement
check_placement -verbose
