* Tahsel column bench: reads 0, 1, 1, 0 on one column of group 0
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
* Groups 1 to 3 are left out to keep a mismatch sample short. Their gates and
* word-line wires stay on the shared lines, so the phase lines and word lines
* carry the load of the whole macro.
Xothers WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD VDD VDDG 0 group_load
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
.meas tran bl_b FIND v(xg0.bl0) AT=109.5n
.meas tran gbl_end_b FIND v(xg0.gbl) AT=109.5n
.meas tran cs0d_b FIND v(xg0.cs0d) AT=109.5n
.meas tran dbl_b FIND v(xg0.dbl) AT=109.5n
.meas tran gblr_b FIND v(xg0.gblr) AT=109.5n
.meas tran cs0r_b FIND v(xg0.cs0r) AT=109.5n
* Sense delay from the CLK pin to DOUT0, both at half supply, on the two reads
* that move DOUT0. A DOUT0 that never crosses fails its measure and voids the
* run.
.meas tran t_sense_b TRIG v(CLK) VAL='vdd/2' RISE=6 TARG v(DOUT0) VAL='vdd/2' TD=110n RISE=1
.meas tran t_sense_d TRIG v(CLK) VAL='vdd/2' RISE=10 TARG v(DOUT0) VAL='vdd/2' TD=190n FALL=1
.meas tran misreads PARAM='(dout_a > vdd/2) + (dout_b < vdd/2) + (dout_c < vdd/2) + (dout_d > vdd/2)'
.meas tran margin_one_mv PARAM='1000 * min(gbl_b - ref_b, gbl_c - ref_c)'
.meas tran margin_zero_mv PARAM='1000 * min(ref_a - gbl_a, ref_d - gbl_d)'
.meas tran t_sense_ns PARAM='1e9 * max(t_sense_b, t_sense_d)'
.meas tran share_spread_mv PARAM='1000 * max(max(abs(bl_b - gbl_end_b), abs(gbl_end_b - cs0d_b)), max(abs(dbl_b - gblr_b), abs(gblr_b - cs0r_b)))'
* SHARE low to SPLIT high at each sense edge, from phase_gen's own chain
.meas tran gap_share_split_a TRIG v(SHARE) VAL='vdd/2' TD=65n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=65n RISE=1
.meas tran gap_share_split_b TRIG v(SHARE) VAL='vdd/2' TD=105n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=105n RISE=1
.meas tran gap_share_split_c TRIG v(SHARE) VAL='vdd/2' TD=145n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=145n RISE=1
.meas tran gap_share_split_d TRIG v(SHARE) VAL='vdd/2' TD=185n FALL=1 TARG v(SPLIT) VAL='vdd/2' TD=185n RISE=1
.meas tran gap_share_split_ns PARAM='1e9 * min(min(gap_share_split_a, gap_share_split_b), min(gap_share_split_c, gap_share_split_d))'
.end
