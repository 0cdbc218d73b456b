# ------------------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock trees are built
# ------------------------------------------------------------------------------

# The stock repair after CTS is skipped, so that the port constraints are
# read again with propagated clocks before repair.
set ::clock_tree_built 1
source $::env(CONTROL_SDC)

# Time the path through count_q's clear, as the final report does
set sta_preset_clear_arcs_enabled 1

source $::env(CONTROL_PADDING_TCL)
repair_timing_helper

detailed_placement
check_placement -verbose
