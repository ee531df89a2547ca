* -----------------------------------------------------------------------------
* tahsel_sequencer.spice    Sequencer logic in Icarus through d_cosim
* -----------------------------------------------------------------------------
* Compiled with: iverilog -g2012 -o build/rtl/tahsel_sequencer.vvp
*                rtl/tahsel_sequencer.sv
*
* Clock to output is 1.30 ns on every edge at every corner. The flow's routed
* netlist as kit-cell transistors takes 1.27 ns at slow, 0.63 ns at tt and
* 0.48 ns at fast (benches/sequencer_timing.sp, project row
* sequencer_clock_to_output). The flow's own timing with the ss_n40C_1v44
* library and its 5% derate gives about 2.9 ns; that library is characterised
* at 1.44 V, below the slow corner's 1.5 V. The 1.30 ns is split into 10 ps of
* input bridge, 1.19 ns in d_cosim and half of the 200 ps output edge. The
* input bridges delay every pin alike, so set-up to the clock is unchanged.

.subckt tahsel_sequencer CLK PD RD A0 A1 A2 A3 A4 A5 HDR_ON CLAMP RD1 RD1N RD2
+ RD2N RA0 RA1 RA2 RA3 RA4 RA5 VDD VSS

* pins to logic, thresholds at VDD/2
Apins [CLK PD RD A5 A4 A3 A2 A1 A0]
+ [clk_d pd_d rd_d a5_d a4_d a3_d a2_d a1_d a0_d] sequencer_input

* state machine, one input and one output vector, most significant bit first
Alogic [clk_d pd_d rd_d a5_d a4_d a3_d a2_d a1_d a0_d]
+ [hdr_on_d clamp_d rd1_d rd1n_d rd2_d rd2n_d ra5_d ra4_d ra3_d ra2_d ra1_d ra0_d]
+ sequencer_logic

* logic to transistor inputs, 0 and VDD
Acontrols [hdr_on_d clamp_d rd1_d rd1n_d rd2_d rd2n_d ra5_d ra4_d ra3_d ra2_d ra1_d ra0_d]
+ [HDR_ON CLAMP RD1 RD1N RD2 RD2N RA5 RA4 RA3 RA2 RA1 RA0] sequencer_output

.model sequencer_input  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model sequencer_logic  d_cosim simulation="ivlng" delay=1.19n
+ sim_args=["$ROOT/build/rtl/tahsel_sequencer.vvp"]
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p
.ends tahsel_sequencer
