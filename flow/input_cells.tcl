# -----------------------------------------------------------------------------
# input_cells.tcl    Input delay cells between set-up and hold
# -----------------------------------------------------------------------------

# RD and A must hold past the clock's delay through the OR with PD, and A
# past the address clock gate as well, about 1.5 ns at the slow library. The
# stock hold repair judges a buffer by the slack of the flops at the end, so
# each input is instead given two cells from this list.
#
# dlygate4sd3_1 is left out. Its Liberty delay at slow is about 3.7 times its
# delay on the kit's transistor models, against 1.5 to 2.1 times for these
# cells and the clock path, so a hold that it meets in the flow fails on
# transistors.
set ::tahsel_input_cells {
    buf_1 buf_2 buf_4 clkbuf_2 clkdlybuf4s15_1 clkdlybuf4s15_2 clkdlybuf4s18_1
    clkdlybuf4s18_2 clkdlybuf4s25_1 clkdlybuf4s25_2 clkdlybuf4s50_1 clkdlybuf4s50_2
    dlygate4sd1_1 dlygate4sd2_1 dlymetal6s2s_1 dlymetal6s4s_1 dlymetal6s6s_1
}

proc input_buffer {port} {
    set input [get_pins -of_objects [get_nets $port] -filter "direction == input"]
    return [get_cells -of_objects $input]
}

proc output_pin {cell} {
    return [get_pins -of_objects $cell -filter "direction == output"]
}

proc worse_slack {pin} {
    set hold  [get_property $pin slack_min]
    set setup [get_property $pin slack_max]
    return [expr {min($hold, $setup)}]
}

proc cell_width {name} {
    return [[[ord::get_db] findMaster $name] getWidth]
}

proc candidates {cell keep_width} {
    global tahsel_input_cells
    set width [cell_width [get_property $cell ref_name]]
    set names {}
    foreach name $tahsel_input_cells {
        if {!$keep_width || [cell_width sky130_fd_sc_hd__$name] == $width} {
            lappend names sky130_fd_sc_hd__$name
        }
    }
    return $names
}

# Each input is a chain of two cells, the input buffer and a delay cell behind
# it, and takes the pair that leaves the most of the smaller of its hold and
# set-up slack. Hold is least at the fast library and set-up at the slow one.
# After global route no cell may move or be added, so a swap there keeps each
# width.
proc choose_input_cells {ports parasitics {keep_width 0}} {
    foreach port $ports {
        set first [input_buffer $port]
        set second [get_cells -quiet ${port}_delay*]
        if {![llength $second]} {
            set net [get_nets -of_objects [output_pin $first]]
            insert_buffer -buffer_cell sky130_fd_sc_hd__buf_1 -net [get_full_name $net] -buffer_name ${port}_delay
            set net [get_nets -of_objects [output_pin $first]]
            set second [get_cells -of_objects [get_pins -of_objects $net -filter "direction == input"]]
        }
        set end [output_pin $second]
        set best {}
        set best_slack -1e9
        foreach name_first [candidates $first $keep_width] {
            foreach name_second [candidates $second $keep_width] {
                replace_cell $first $name_first
                replace_cell $second $name_second
                estimate_parasitics $parasitics
                set slack [worse_slack $end]
                if {$slack > $best_slack} {
                    set best [list $name_first $name_second]
                    set best_slack $slack
                }
            }
        }
        replace_cell $first [lindex $best 0]
        replace_cell $second [lindex $best 1]
        estimate_parasitics $parasitics
        puts [format "choose_input_cells: %s %s %.3f ns" $port $best $best_slack]
    }
}
