# -----------------------------------------------------------------------------
# post_global_route.tcl    Constraints again after global route
# -----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(TAHSEL_SDC)

# ---------------------------------------------------------------- input cells
source $::env(TAHSEL_FLOW)/input_cells.tcl
choose_input_cells {RD A0 A1 A2 A3 A4 A5} -global_routing 1
