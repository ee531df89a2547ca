# -----------------------------------------------------------------------------
# write_netlist.tcl    Routed sequencer as a cell-level SPICE netlist
# -----------------------------------------------------------------------------

# Port order of each cell comes from the kit's SPICE library, so the
# instances match the subcircuits that the benches include.
read_db $::env(TAHSEL_RESULTS)/6_final.odb
write_cdl -masters $::env(TAHSEL_CELLS) $::env(TAHSEL_CDL)
