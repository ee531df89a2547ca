# -----------------------------------------------------------------------------
# report_slack.tcl    Worst slack of the routed sequencer per corner
# -----------------------------------------------------------------------------

set results $::env(TAHSEL_RESULTS)
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $library/sky130_fd_sc_hd__ss_n40C_1v44.lib
read_liberty -corner fast $library/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(TAHSEL_SDC)

# ---------------------------------------------------------------- slack
foreach corner {slow fast} {
    foreach {check path} {setup max hold min} {
        set slack [sta::worst_slack -corner $corner -$path]
        puts [format "slack %s %s %.4f" $check $corner $slack]
    }
}

# ---------------------------------------------------------------- outputs
# Slow clock to output of each pin, from the edge that launches it
foreach {port edge} [list HDR_ON 0 CLAMP 0 RD1 0 RD1N $short_high RD2 0 RD2N $short_high \
                         RA0 0 RA1 0 RA2 0 RA3 0 RA4 0 RA5 0] {
    set worst 0
    foreach path [find_timing_paths -from [get_clocks clk] -to [get_ports $port] \
                      -path_delay max -corner slow -group_path_count 8 -endpoint_path_count 8] {
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        set worst [expr {max($worst, $arrival - $edge)}]
    }
    puts [format "output slow %s %.3f" $port $worst]
}

# ---------------------------------------------------------------- paths
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -group_path_count 2
    report_checks -path_delay min -corner $corner -group_path_count 2
}
report_check_types -max_slew -max_capacitance -violators
