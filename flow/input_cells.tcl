# -----------------------------------------------------------------------------
# input_cells.tcl    Input buffer choice between set-up and hold
# -----------------------------------------------------------------------------

# RD and A must hold past the clock tree's delay, yet RD also drives the
# address load select, whose set-up leaves little room. The stock hold repair
# judges a buffer by the slack of the flops at the end, which the select sets,
# so it adds nothing. Each input buffer is instead swapped for the cell that
# leaves the most of the smaller of its own hold and set-up slack.
set ::tahsel_input_cells {
    buf_1 buf_2 buf_4 clkbuf_2 clkdlybuf4s15_1 clkdlybuf4s15_2 clkdlybuf4s18_1
    clkdlybuf4s18_2 clkdlybuf4s25_1 clkdlybuf4s25_2 dlygate4sd1_1 dlymetal6s2s_1
}

proc input_buffer {port} {
    set input [get_pins -of_objects [get_nets $port] -filter "direction == input"]
    return [get_cells -of_objects $input]
}

proc worse_slack {pin} {
    set hold  [get_property $pin slack_min]
    set setup [get_property $pin slack_max]
    return [expr {min($hold, $setup)}]
}

proc choose_input_cells {ports parasitics} {
    global tahsel_input_cells
    foreach port $ports {
        set buffer [input_buffer $port]
        set output [get_pins -of_objects $buffer -filter "direction == output"]
        set best [get_property $buffer ref_name]
        set best_slack [worse_slack $output]
        foreach name $tahsel_input_cells {
            replace_cell $buffer sky130_fd_sc_hd__$name
            estimate_parasitics $parasitics
            set slack [worse_slack $output]
            if {$slack > $best_slack} {
                set best sky130_fd_sc_hd__$name
                set best_slack $slack
            }
        }
        replace_cell $buffer $best
        estimate_parasitics $parasitics
        puts [format "choose_input_cells: %s %s %.3f ns" $port $best $best_slack]
    }
}
