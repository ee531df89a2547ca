* Tahsel sequencer timing bench: routed gates, clock to output of the read controls
* -----------------------------------------------------------------------------
* sequencer_timing.sp    Clock to output of the routed sequencer
* -----------------------------------------------------------------------------
* The read bench runs the sequencer as logic in d_cosim with a fixed clock to
* output. This deck measures that delay on the flow's routed netlist as
* kit-cell transistors (make all builds it), from CLK to RD1, RD2 and RA0 at
* half supply, with the lines loaded as phase_gen and the decoder load them.

.include ../build/flow/tahsel_sequencer_gates.spice

Vsupply VDD 0 {vdd}
Xdut CLK PD RD A0 A1 A2 A3 A4 A5 HDR_ON CLAMP RD1 RD1N RD2 RD2N
+ RA0 RA1 RA2 RA3 RA4 RA5 VDD 0 tahsel_sequencer

* ------------------------------------------------------------------ pins
* Rising edges at 10 ns + k 20 ns. PD falls 1 ns after the edge at 50 ns, so
* the wake edge is at 70 ns and the first read is sampled at 110 ns. RD stays
* high and A0 rises 1 ns after that edge, so RA0 rises at 150 ns.
Vclk clk_source 0 PULSE(0 {vdd} 9.9n 0.2n 0.2n 9.8n 20n)
Rclk clk_source CLK 200
Vpd pd_source 0 PWL(0 {vdd} 50.9n {vdd} 51.1n 0)
Rpd pd_source PD 200
Vrd rd_source 0 PWL(0 0 50.9n 0 51.1n {vdd})
Rrd rd_source RD 200
Va0 a0_source 0 PWL(0 0 110.9n 0 111.1n {vdd})
Ra0 a0_source A0 200
Va1 a1_source 0 0
Ra1 a1_source A1 200
Va2 a2_source 0 0
Ra2 a2_source A2 200
Va3 a3_source 0 0
Ra3 a3_source A3 200
Va4 a4_source 0 0
Ra4 a4_source A4 200
Va5 a5_source 0 0
Ra5 a5_source A5 200

* ------------------------------------------------------------------ loads
* phase_gen inputs and wire, 10 fF a line; RA2 to RA5 also drive the
* predecoders.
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

.tran 0.02n 160n

* ------------------------------------------------------------------ figures
* RD1 rises at the READ1 edge (110 ns), RD2 rises and RD1 falls at the sense
* edge (130 ns), and RA0 follows A0 at the next READ1 edge (150 ns).
.meas tran t_rd1_rise TRIG v(CLK) VAL='vdd/2' RISE=6 TARG v(RD1) VAL='vdd/2' RISE=1
.meas tran t_rd2_rise TRIG v(CLK) VAL='vdd/2' RISE=7 TARG v(RD2) VAL='vdd/2' RISE=1
.meas tran t_rd1_fall TRIG v(CLK) VAL='vdd/2' RISE=7 TARG v(RD1) VAL='vdd/2' FALL=1
.meas tran t_ra0_rise TRIG v(CLK) VAL='vdd/2' RISE=8 TARG v(RA0) VAL='vdd/2' RISE=1
.meas tran clock_to_output_ns PARAM='1e9 * max(max(t_rd1_rise, t_rd2_rise), max(t_rd1_fall, t_ra0_rise))'

.end
