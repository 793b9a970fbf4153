# ------------------------------------------------------------
# post_cts.tcl   port budgets against the built tree, repair
# ------------------------------------------------------------

# The constraints are read again so that the port delays count from the
# tree's mean arrival. SDC_FILE is unset at this stage, hence EFUSE_SDC.
set ::clock_tree_built 1
source $::env(EFUSE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
