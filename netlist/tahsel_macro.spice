* -----------------------------------------------------------------------------
* tahsel_macro.spice    Tahsel 64 x 4 CSBL mask ROM, top level
* -----------------------------------------------------------------------------

.include power_header.spice
.include row_decoder.spice
.include phase_gen.spice
.include tahsel_sequencer.spice
.include column_select.spice
.include share_network.spice
.include reference.spice
.include sense_amp.spice
.include output_latch.spice
.include array_slice_g0.spice
.include array_slice_g1.spice
.include array_slice_g2.spice
.include array_slice_g3.spice
.include group_slice_g0.spice
.include group_slice_g1.spice
.include group_slice_g2.spice
.include group_slice_g3.spice

.subckt tahsel_macro CLK PD RD A0 A1 A2 A3 A4 A5 DOUT0 DOUT1 DOUT2 DOUT3 VDD VSS

* ------------------------------------------------------------------ control
Xsequencer CLK PD RD A0 A1 A2 A3 A4 A5 HDR_ON CLAMP RD1 RD1N RD2 RD2N
+ RA0 RA1 RA2 RA3 RA4 RA5 VDD VSS tahsel_sequencer
Xheader HDR_ON CLAMP VDDG CLAMPD VDD VSS power_header
Xphase CLK RD1 RD1N RD2 RD2N RA0 RA1 PREB CS0RST CS0PRE SHARE SHAREB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ SPLIT SPLITB SAE WLEN VDDG VSS phase_gen
Xdecoder RA2 RA3 RA4 RA5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 VDDG VSS row_decoder

* ------------------------------------------------------------------ groups
Xg0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD DOUT0 VDD VDDG VSS group_slice_g0
Xg1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD DOUT1 VDD VDDG VSS group_slice_g1
Xg2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD DOUT2 VDD VDDG VSS group_slice_g2
Xg3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3
+ CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD DOUT3 VDD VDDG VSS group_slice_g3

* ------------------------------------------------------------------ pin wire estimates
CwireCLK CLK VSS 10f
CwirePD PD VSS 5f
CwireRD RD VSS 5f
CwireA0 A0 VSS 5f
CwireA1 A1 VSS 5f
CwireA2 A2 VSS 5f
CwireA3 A3 VSS 5f
CwireA4 A4 VSS 5f
CwireA5 A5 VSS 5f
.ends tahsel_macro
