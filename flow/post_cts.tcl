# ------------------------------------------------------------------------------
# post_cts.tcl : port budgets from the built tree, then timing repair
# ------------------------------------------------------------------------------

# The flow has unset SDC_FILE by this step, so config.mk passes the path
# under its own name.
set ::clock_tree_built 1
source $::env(DLL_LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
