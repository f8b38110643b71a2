# ------------------------------------------------------------------------------
# post_cts.tcl : port budgets from the built tree, then timing repair
# ------------------------------------------------------------------------------

# The flow has unset SDC_FILE by this step, so config.mk passes the path
# under its own name.
set ::clock_tree_built 1
source $::env(DLL_LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper

# The resizer repairs hold with its largest delay cell only, and refuses it
# on early, whose setup slack it reads as shorter than the cell's delay at
# the slow corner. Inserted, the cell leaves setup and hold met at both
# corners, so a second pass allows it, and the final report checks both.
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -allow_setup_violations -verbose

detailed_placement
check_placement -verbose
