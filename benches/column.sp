* Tahsel column bench: reads 1, 0, 1, 0 on one column of group 0
* -----------------------------------------------------------------------------
* column.sp    One column's read path, four reads
* -----------------------------------------------------------------------------
* Column 0 of group 0 holds its only absent cell in row 3, so word 12 reads 1
* against 15 leaking present cells and word 0 reads 0. The sources stand in
* for the sequencer's flops, with their clock-to-output after each edge.

.include ../netlist/power_header.spice
.include ../netlist/row_decoder.spice
.include ../netlist/phase_gen.spice
.include ../netlist/column_select.spice
.include ../netlist/share_network.spice
.include ../netlist/reference.spice
.include ../netlist/sense_amp.spice
.include ../netlist/output_latch.spice
.include ../netlist/array_slice_g0.spice
.include ../netlist/group_slice_g0.spice
.include ../netlist/group_load.spice
.include ../netlist/word_load_g0.spice
.include column_stimulus.spice

* clock duty cycle, 0.45 and 0.55 in the crossings
.param duty=0.5

Vsupply VDD 0 {vdd}

* ------------------------------------------------------------------ read path
Xheader HDR_ON CLAMP VDDG CLAMPD VDD 0 power_header
Xphase CLK RD1 RD1N RD2 RD2N RA0 RA1 PREB CS0RST CS0PRE SHARE SHAREB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ SPLIT SPLITB SAE WLEN VDDG 0 phase_gen
Xdecoder RA2 RA3 RA4 RA5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDDG 0 row_decoder
Xg0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD DOUT0 VDD VDDG 0 group_slice_g0

* ------------------------------------------------------------------ the other groups as load
* The other three groups are left out to keep a mismatch sample short. Their
* gates and word-line wires stay on the shared lines, so the phase lines and
* word lines carry the load of the whole macro.
Xothers PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD VDD VDDG 0 group_load
Xwords WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ 0 word_load_g0
Cload0 DOUT0 0 20f

.tran 0.2n 212n

* ------------------------------------------------------------------ figures
* Reads start at 50, 90, 130 and 170 ns; each sense edge is one clock later.
.meas tran dout_a FIND v(DOUT0) AT=89.9n
.meas tran dout_b FIND v(DOUT0) AT=129.9n
.meas tran dout_c FIND v(DOUT0) AT=169.9n
.meas tran dout_d FIND v(DOUT0) AT=209.9n
.meas tran gbl_a FIND v(xg0.gbl) WHEN v(SAE)='vdd/2' RISE=1
.meas tran gbl_b FIND v(xg0.gbl) WHEN v(SAE)='vdd/2' RISE=2
.meas tran gbl_c FIND v(xg0.gbl) WHEN v(SAE)='vdd/2' RISE=3
.meas tran gbl_d FIND v(xg0.gbl) WHEN v(SAE)='vdd/2' RISE=4
.meas tran ref_a FIND v(xg0.cs0r) WHEN v(SAE)='vdd/2' RISE=1
.meas tran ref_b FIND v(xg0.cs0r) WHEN v(SAE)='vdd/2' RISE=2
.meas tran ref_c FIND v(xg0.cs0r) WHEN v(SAE)='vdd/2' RISE=3
.meas tran ref_d FIND v(xg0.cs0r) WHEN v(SAE)='vdd/2' RISE=4
* Data and reference nodes just before share ends on the first 1 read: the
* transmission gates must have settled them together.
.meas tran bl_a FIND v(xg0.bl0) AT=69.5n
.meas tran gbl_end_a FIND v(xg0.gbl) AT=69.5n
.meas tran cs0d_a FIND v(xg0.cs0d) AT=69.5n
.meas tran dbl_a FIND v(xg0.dbl) AT=69.5n
.meas tran gblr_a FIND v(xg0.gblr) AT=69.5n
.meas tran cs0r_a FIND v(xg0.cs0r) AT=69.5n
* Sense delay from the CLK pin to valid DOUT0: the time DOUT0 spends on the
* wrong side of half supply from the sense edge to the sample, less the CLK
* pin's own lag behind the edge. A DOUT0 that never turns counts the whole
* clock, so a misread gives a failing delay instead of a lost figure.
.meas tran clk_a WHEN v(CLK)='vdd/2' RISE=4
.meas tran clk_b WHEN v(CLK)='vdd/2' RISE=6
.meas tran clk_c WHEN v(CLK)='vdd/2' RISE=8
.meas tran clk_d WHEN v(CLK)='vdd/2' RISE=10
.meas tran wrong_a INTEG par('v(DOUT0) < vdd/2') FROM=70n TO=89.9n
.meas tran wrong_b INTEG par('v(DOUT0) > vdd/2') FROM=110n TO=129.9n
.meas tran wrong_c INTEG par('v(DOUT0) < vdd/2') FROM=150n TO=169.9n
.meas tran wrong_d INTEG par('v(DOUT0) > vdd/2') FROM=190n TO=209.9n
.meas tran t_sense_a PARAM='wrong_a - (clk_a - 70n)'
.meas tran t_sense_b PARAM='wrong_b - (clk_b - 110n)'
.meas tran t_sense_c PARAM='wrong_c - (clk_c - 150n)'
.meas tran t_sense_d PARAM='wrong_d - (clk_d - 190n)'
.meas tran misreads PARAM='(dout_a < vdd/2) + (dout_b > vdd/2) + (dout_c < vdd/2) + (dout_d > vdd/2)'
.meas tran margin_one_mv PARAM='1000 * min(gbl_a - ref_a, gbl_c - ref_c)'
.meas tran margin_zero_mv PARAM='1000 * min(ref_b - gbl_b, ref_d - gbl_d)'
.meas tran t_sense_ns PARAM='1e9 * max(max(t_sense_a, t_sense_b), max(t_sense_c, t_sense_d))'
.meas tran share_spread_mv PARAM='1000 * max(max(abs(bl_a - gbl_end_a), abs(gbl_end_a - cs0d_a)), max(abs(dbl_a - gblr_a), abs(gblr_a - cs0r_a)))'
* Sense amplifier and output latch steps on the first 1 read, each from and
* to half supply, in seconds. Nothing uses them, so a misread leaves the
* other figures standing.
.meas tran t_sae_out TRIG v(SAE) VAL='vdd/2' RISE=1 TARG v(xg0.out) VAL='vdd/2' TD=70n RISE=1
.meas tran t_out_dout TRIG v(xg0.out) VAL='vdd/2' TD=70n RISE=1 TARG v(DOUT0) VAL='vdd/2' TD=70n RISE=1
* SHARE low to SPLIT high at each sense edge, from phase_gen's own chain
.meas tran gap_share_split_a TRIG v(SHARE) VAL='vdd/2' TD=65n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=65n RISE=1
.meas tran gap_share_split_b TRIG v(SHARE) VAL='vdd/2' TD=105n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=105n RISE=1
.meas tran gap_share_split_c TRIG v(SHARE) VAL='vdd/2' TD=145n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=145n RISE=1
.meas tran gap_share_split_d TRIG v(SHARE) VAL='vdd/2' TD=185n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=185n RISE=1
.meas tran gap_share_split_ns PARAM='1e9 * min(min(gap_share_split_a, gap_share_split_b), min(gap_share_split_c, gap_share_split_d))'
.end
