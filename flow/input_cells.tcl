# -----------------------------------------------------------------------------
# input_cells.tcl    Input buffer choice between set-up and hold
# -----------------------------------------------------------------------------

# RD and A must hold past the clock's delay through the OR with PD, and A
# past the address clock gate as well, about 1.5 ns at the slow library. The
# stock hold repair judges a buffer by the slack of the flops at the end, so
# each input buffer is instead swapped for the cell that leaves the most of
# the smaller of its own hold and set-up slack.
set ::tahsel_input_cells {
    buf_1 buf_2 buf_4 clkbuf_2 clkdlybuf4s15_1 clkdlybuf4s15_2 clkdlybuf4s18_1
    clkdlybuf4s18_2 clkdlybuf4s25_1 clkdlybuf4s25_2 clkdlybuf4s50_1 clkdlybuf4s50_2
    dlygate4sd1_1 dlygate4sd2_1 dlygate4sd3_1 dlymetal6s2s_1 dlymetal6s4s_1 dlymetal6s6s_1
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

proc cell_width {name} {
    return [[[ord::get_db] findMaster $name] getWidth]
}

# After global route no cell may move, so a swap there keeps the width.
proc choose_input_cells {ports parasitics {keep_width 0}} {
    global tahsel_input_cells
    foreach port $ports {
        set buffer [input_buffer $port]
        set output [get_pins -of_objects $buffer -filter "direction == output"]
        set best [get_property $buffer ref_name]
        set best_slack [worse_slack $output]
        set width [cell_width $best]
        foreach name $tahsel_input_cells {
            if {$keep_width && [cell_width sky130_fd_sc_hd__$name] != $width} {
                continue
            }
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
