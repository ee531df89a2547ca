# -----------------------------------------------------------------------------
# tahsel_sequencer.sdc    Constraints of the sequencer
# -----------------------------------------------------------------------------

set period     20.0
set short_high  9.0
set long_high  11.0
set setup       2.0
set hold        0.0
set pd_early    1.0
set pd_late     5.0
set read_out    3.0
set pg_setup    0.5
set rise_hold   0.25
set fall_hold   0.4
set slow_out    5.0

# ---------------------------------------------------------------- clock
# The duty cycle runs from 45% to 55%. The waveform takes the short high
# half, and paths from the falling to the rising edge lose the difference as
# uncertainty, so each half is timed at its shortest. CTS takes one clock on
# CLK, so the two extremes cannot be clocks of their own.
# The clock reaches the flops through the OR with PD, and the address flops
# through their clock gate as well, which OpenSTA follows.
create_clock -name clk -period $period -waveform [list 0 $short_high] [get_ports CLK]
set_clock_uncertainty -setup [expr {$long_high - $short_high}] -fall_from [get_clocks clk] -rise_to [get_clocks clk]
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
# RD1 and RA start PRE and the word line. Up to 3.5 ns after the rising edge
# they still leave CS0 4 ns of precharge after its reset at 45% duty, slow.
# They and RD2 are held to 3 ns, because the flow turns any slack on an
# output into delay cells, and the project row holds their routed gates to
# 1.30 ns on transistors.
#
# RD1N arms the sense edge through CLK RD1N, so it is due phase_gen's set-up
# before the next rising edge. It must change only after the falling edge has
# closed CLK RD1N inside phase_gen (0.26 ns at slow), or SPLIT would pulse in
# READ1. RD2 holds SAE through the low half of READ2, so it is due before the
# falling edge. RD1 and RD2 must change only after the rising edge has reached
# phase_gen's inverted clock (0.10 ns at slow), or SHARE and SAE would pulse.
#
# RD2N is no longer decoded by phase_gen. It, HDR_ON and CLAMP only need to
# settle well before the next edge, and are bounded because unbounded outputs
# were given delay cells as their buffers.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -add_delay -max [expr {$period - $read_out}] [get_ports {RD1 RD2 RA0 RA1 RA2 RA3 RA4 RA5}]
set_output_delay -clock clk -add_delay -min [expr {-$rise_hold}] [get_ports {RD1 RD2}]
set_output_delay -clock clk -add_delay -clock_fall -max $pg_setup [get_ports RD2]
set_output_delay -clock clk -add_delay -max $pg_setup [get_ports RD1N]
set_output_delay -clock clk -add_delay -clock_fall -min [expr {-$fall_hold}] [get_ports RD1N]
set_output_delay -clock clk -add_delay -clock_fall -max [expr {$period - $slow_out}] [get_ports RD2N]
set_output_delay -clock clk -add_delay -max [expr {$period - $slow_out}] [get_ports {HDR_ON CLAMP}]
