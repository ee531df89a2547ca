# -----------------------------------------------------------------------------
# post_cts.tcl    Timing repair on the built clock tree
# -----------------------------------------------------------------------------

# SDC_FILE is unset by this step, so the constraints come in under their own name.
set ::clock_tree_built 1
source $::env(TAHSEL_SDC)
estimate_parasitics -placement

# ---------------------------------------------------------------- repair
repair_timing_helper
source $::env(TAHSEL_FLOW)/input_cells.tcl
choose_input_cells {RD A0 A1 A2 A3 A4 A5} -placement
detailed_placement
check_placement -verbose
