# -----------------------------------------------------------------------------
# tahsel_sequencer.sdc    Constraints of the sequencer
# -----------------------------------------------------------------------------

set period   20.0
set setup    2.0
set hold     0.0
set pd_early 1.0
set pd_late  5.0
set output   3.0
set slow_out 5.0

# ---------------------------------------------------------------- clock
# The high phase is 45% of the period, the shortest that the duty allows,
# because the only half-cycle paths run from the rising to the falling edge.
# The clock reaches the flops through the OR with PD, which OpenSTA follows.
create_clock -name clk -period $period -waveform [list 0 [expr {0.45 * $period}]] [get_ports CLK]
set_clock_transition 0.2 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- inputs
# RD and A meet the pin table's set-up and hold at the CLK pin. PD changes
# from 1 ns after a rising edge to 5 ns before the next.
set data_inputs [get_ports {RD A0 A1 A2 A3 A4 A5}]
set_input_delay -clock clk -max [expr {$period - $setup}] $data_inputs
set_input_delay -clock clk -min $hold $data_inputs
set_input_delay -clock clk -max [expr {$period - $pd_late}] [get_ports PD]
set_input_delay -clock clk -min $pd_early [get_ports PD]
set_input_transition 0.2 [all_inputs]

# ---------------------------------------------------------------- PD exceptions
# PD released while CLK is low gives the falling-edge flops their edge just as
# their reset lets go. Their D inputs come from flops still held in reset, so
# they keep 0 either way, and PD is not timed to the falling edge. The same
# holds for the gating check of the OR that PD shares with CLK.
set_false_path -from [get_ports PD] -fall_to [get_clocks clk]

# ---------------------------------------------------------------- outputs
# RD1, RD2 and RA start the read phases and the word line, so they are due
# within 3 ns of the rising edge, the delay of the read bench's d_cosim
# wrapper. HDR_ON and CLAMP, and RD1N and RD2N from the falling edge, only
# need to settle well before the next rising edge. Unbounded outputs were
# given delay cells as their buffers.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {$period - $output}] [get_ports {RD1 RD2 RA0 RA1 RA2 RA3 RA4 RA5}]
set_output_delay -clock clk -max [expr {$period - $slow_out}] [get_ports {HDR_ON CLAMP}]
set_output_delay -clock clk -clock_fall -max [expr {$period - $slow_out}] [get_ports {RD1N RD2N}]
