* -----------------------------------------------------------------------------
* tahsel_sequencer.spice    Sequencer logic in Icarus through d_cosim
* -----------------------------------------------------------------------------
* Compiled with: iverilog -g2012 -o build/rtl/tahsel_sequencer.vvp
*                rtl/tahsel_sequencer.sv
*
* Each output takes the larger of two slow figures from its launching edge:
* the flow's static timing (ss_n40C_1v44 with its 5% derate) and the routed
* netlist as kit-cell transistors. The flow's figure is the larger for every
* output (design note 7.5). The delay is split into 10 ps of input bridge,
* 1 ps in d_cosim, the output's own buffer and half of the 200 ps output
* edge. The input bridges delay every pin alike, so set-up to the clock is
* unchanged. The same delays hold at every corner.

.subckt tahsel_sequencer CLK PD RD A0 A1 A2 A3 A4 A5 HDR_ON CLAMP RD1 RD1N RD2
+ RD2N RA0 RA1 RA2 RA3 RA4 RA5 VDD VSS

* pins to logic, thresholds at VDD/2
Apins [CLK PD RD A5 A4 A3 A2 A1 A0]
+ [clk_d pd_d rd_d a5_d a4_d a3_d a2_d a1_d a0_d] sequencer_input

* state machine, one input and one output vector, most significant bit first
Alogic [clk_d pd_d rd_d a5_d a4_d a3_d a2_d a1_d a0_d]
+ [hdr_on_q clamp_q rd1_q rd1n_q rd2_q rd2n_q ra5_q ra4_q ra3_q ra2_q ra1_q ra0_q]
+ sequencer_logic

* clock to output of each pin
Ahdr_on hdr_on_q hdr_on_d sequencer_hdr_on
Aclamp  clamp_q  clamp_d  sequencer_clamp
Ard1    rd1_q    rd1_d    sequencer_rd1
Ard1n   rd1n_q   rd1n_d   sequencer_rd1n
Ard2    rd2_q    rd2_d    sequencer_rd2
Ard2n   rd2n_q   rd2n_d   sequencer_rd2n
Ara5    ra5_q    ra5_d    sequencer_ra
Ara4    ra4_q    ra4_d    sequencer_ra
Ara3    ra3_q    ra3_d    sequencer_ra
Ara2    ra2_q    ra2_d    sequencer_ra
Ara1    ra1_q    ra1_d    sequencer_ra
Ara0    ra0_q    ra0_d    sequencer_ra

* logic to transistor inputs, 0 and VDD
Acontrols [hdr_on_d clamp_d rd1_d rd1n_d rd2_d rd2n_d ra5_d ra4_d ra3_d ra2_d ra1_d ra0_d]
+ [HDR_ON CLAMP RD1 RD1N RD2 RD2N RA5 RA4 RA3 RA2 RA1 RA0] sequencer_output

* ------------------------------------------------------------------ models
.model sequencer_input  adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model sequencer_logic  d_cosim simulation="ivlng" delay=1p
+ sim_args=["$ROOT/build/rtl/tahsel_sequencer.vvp"]
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

* the pin's figure less 111 ps
.model sequencer_hdr_on  d_buffer rise_delay=2209p fall_delay=2209p
.model sequencer_clamp   d_buffer rise_delay=3239p fall_delay=3239p
.model sequencer_rd1     d_buffer rise_delay=2259p fall_delay=2259p
.model sequencer_rd1n    d_buffer rise_delay=2679p fall_delay=2679p
.model sequencer_rd2     d_buffer rise_delay=2179p fall_delay=2179p
.model sequencer_rd2n    d_buffer rise_delay=2689p fall_delay=2689p
.model sequencer_ra      d_buffer rise_delay=2859p fall_delay=2859p
.ends tahsel_sequencer
