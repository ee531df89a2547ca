* Tahsel sequencer hold bench: routed gates, RD and A at the pin table's set-up and hold
* -----------------------------------------------------------------------------
* sequencer_hold.sp    Set-up and hold of RD and A on the routed gates
* -----------------------------------------------------------------------------
* The read bench runs the sequencer as logic in d_cosim, which has no input
* timing, and the flow judges set-up and hold on the Liberty tables. This deck
* runs the flow's routed netlist as kit-cell transistors with their junction
* areas and routed wire (make all builds it). After the wake, eight reads come
* back to back, RD and A valid from 2 ns before each READ1 edge to 0 ns after
* it at the pins, then the complement. A read misses when RD1 or RD2 does not
* come or RA is not the sampled word.

.include ../build/flow/tahsel_sequencer_gates.spice
.include hold_stimulus.spice

.param duty=0.5

Vsupply VDD 0 {vdd}
Xdut CLK PD RD A0 A1 A2 A3 A4 A5 HDR_ON CLAMP RD1 RD1N RD2 RD2N
+ RA0 RA1 RA2 RA3 RA4 RA5 VDD 0 tahsel_sequencer

* ------------------------------------------------------------------ loads
* phase_gen inputs and wire, 10 fF a line, as in the timing bench.
Cload_hdr   HDR_ON 0 10f
Cload_clamp CLAMP  0 10f
Cload_rd1   RD1    0 10f
Cload_rd1n  RD1N   0 10f
Cload_rd2   RD2    0 10f
Cload_rd2n  RD2N   0 10f
Cload_ra0   RA0    0 10f
Cload_ra1   RA1    0 10f
Cload_ra2   RA2    0 10f
Cload_ra3   RA3    0 10f
Cload_ra4   RA4    0 10f
Cload_ra5   RA5    0 10f

.end
