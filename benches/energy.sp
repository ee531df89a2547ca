* Tahsel energy bench: CSBL and full-swing reads of the same words side by side
* -----------------------------------------------------------------------------
* energy.sp    Energy per read of the CSBL and full-swing reads
* -----------------------------------------------------------------------------

.include ../netlist/power_header.spice
.include ../netlist/row_decoder.spice
.include ../netlist/phase_gen.spice
.include ../build/flow/tahsel_sequencer_gates.spice
.include ../netlist/column_select.spice
.include ../netlist/share_network.spice
.include ../netlist/reference.spice
.include ../netlist/sense_amp.spice
.include ../netlist/output_latch.spice
.include ../netlist/array_slice_g0.spice
.include ../netlist/array_slice_g1.spice
.include ../netlist/array_slice_g2.spice
.include ../netlist/array_slice_g3.spice
.include ../netlist/fullswing_control.spice
.include ../netlist/fullswing_column.spice
.include read_stimulus.spice

* clock duty cycle of the stimulus
.param duty=0.5

* -----------------------------------------------------------------------------
* CSBL group with its blocks on separate supply branches
* -----------------------------------------------------------------------------

* The same blocks and nets as group_slice_gN, with the array outside and each
* block's supply pin brought out, so that a 0 V source in the deck measures
* it. Group 0 is therefore its schematic here, not its extracted layout, and
* every group carries the wire estimates of the schematic-only groups, which
* were taken from the extracted group 0.
.subckt csbl_group BL0 BL1 BL2 BL3 PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1
+ CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD DOUT
+ VDD_DRIVER VDDG_SELECT VDDG_SHARE VDDG_REFERENCE VDDG_SENSE VDDG_LATCH VSS
Xselect BL0 BL1 BL2 BL3 GBL CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 CLAMPD
+ VDDG_SELECT VSS column_select
Xshare GBL CS0D PREB CS0RST CS0PRE SHARE SHAREB CLAMPD VDDG_SHARE VSS share_network
Xref CS0R CS1R GBLR DBL PREB CS0RST CS0PRE SHARE SHAREB SPLIT SPLITB
+ CLAMPD VDDG_REFERENCE VSS reference
Xsense GBL CS0R SAE OUT OUTB GBLR CS0D CS1R VDDG_SENSE VSS sense_amp
Xlatch OUT OUTB CLAMPD DOUT VDDG_LATCH VDD_DRIVER VSS output_latch
CwireBL0  BL0  VSS 15f
CwireBL1  BL1  VSS 15f
CwireBL2  BL2  VSS 15f
CwireBL3  BL3  VSS 15f
CwireGBL  GBL  VSS 25f
CwireGBLR GBLR VSS 26f
CwireDBL  DBL  VSS 15f
CwireCS0D CS0D VSS 14f
CwireCS0R CS0R VSS 18f
CwireCS1R CS1R VSS 18f
CwireOUT  OUT  VSS 15f
CwireOUTB OUTB VSS 15f
CwireDOUT DOUT VSS 5f
.ends csbl_group

* -----------------------------------------------------------------------------
* Sequencer
* -----------------------------------------------------------------------------

* One sequencer drives both reads. It is the flow's routed netlist in kit-cell
* transistors (make all builds it), on a supply of its own, so its energy is
* printed apart and belongs to either read.
Vsequencer VDDS 0 {vdd}
Xsequencer CLK PD RD A0 A1 A2 A3 A4 A5 HDR_ON CLAMP RD1 RD1N RD2 RD2N
+ RA0 RA1 RA2 RA3 RA4 RA5 VDDS 0 tahsel_sequencer

* pin wire estimates
CwireCLK CLK 0 10f
CwirePD  PD  0 5f
CwireRD  RD  0 5f
CwireA0  A0  0 5f
CwireA1  A1  0 5f
CwireA2  A2  0 5f
CwireA3  A3  0 5f
CwireA4  A4  0 5f
CwireA5  A5  0 5f

* -----------------------------------------------------------------------------
* CSBL read
* -----------------------------------------------------------------------------

* The blocks of tahsel_macro.spice with the same signal nets. Each supply pin
* sits on its own branch of VDD or VDDG, and the 0 V source in series with
* that pin measures the block alone. The four groups share each branch.
Vsupply    VDD        0              {vdd}
Vheader    VDD        vdd_header     0
Vdriver    VDD        vdd_driver     0
Xheader HDR_ON CLAMP vddg_header CLAMPD vdd_header 0 power_header
Vrail      vddg_header VDDG          0
Vphase     VDDG       vddg_phase     0
Vdecoder   VDDG       vddg_decoder   0
Vselect    VDDG       vddg_select    0
Vshare     VDDG       vddg_share     0
Vreference VDDG       vddg_reference 0
Vsense     VDDG       vddg_sense     0
Vlatch     VDDG       vddg_latch     0

Xphase CLK RD1 RD1N RD2 RD2N RA0 RA1 PREB CS0RST CS0PRE SHARE SHAREB
+ CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ SPLIT SPLITB SAE WLEN vddg_phase 0 phase_gen
Xdecoder RA2 RA3 RA4 RA5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 vddg_decoder 0 row_decoder

Xarray0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0_0 BL0_1 BL0_2 BL0_3 0 array_slice_g0
Xg0 BL0_0 BL0_1 BL0_2 BL0_3 PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD
+ DOUT0 vdd_driver vddg_select vddg_share vddg_reference vddg_sense vddg_latch 0 csbl_group
Xarray1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL1_0 BL1_1 BL1_2 BL1_3 0 array_slice_g1
Xg1 BL1_0 BL1_1 BL1_2 BL1_3 PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD
+ DOUT1 vdd_driver vddg_select vddg_share vddg_reference vddg_sense vddg_latch 0 csbl_group
Xarray2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL2_0 BL2_1 BL2_2 BL2_3 0 array_slice_g2
Xg2 BL2_0 BL2_1 BL2_2 BL2_3 PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD
+ DOUT2 vdd_driver vddg_select vddg_share vddg_reference vddg_sense vddg_latch 0 csbl_group
Xarray3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL3_0 BL3_1 BL3_2 BL3_3 0 array_slice_g3
Xg3 BL3_0 BL3_1 BL3_2 BL3_3 PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD
+ DOUT3 vdd_driver vddg_select vddg_share vddg_reference vddg_sense vddg_latch 0 csbl_group

* word-line wire, 5 fF in each group
CwireWL0  WL0  0 20f
CwireWL1  WL1  0 20f
CwireWL2  WL2  0 20f
CwireWL3  WL3  0 20f
CwireWL4  WL4  0 20f
CwireWL5  WL5  0 20f
CwireWL6  WL6  0 20f
CwireWL7  WL7  0 20f
CwireWL8  WL8  0 20f
CwireWL9  WL9  0 20f
CwireWL10 WL10 0 20f
CwireWL11 WL11 0 20f
CwireWL12 WL12 0 20f
CwireWL13 WL13 0 20f
CwireWL14 WL14 0 20f
CwireWL15 WL15 0 20f

* companion chip inputs on the outputs
Cload0 DOUT0 0 20f
Cload1 DOUT1 0 20f
Cload2 DOUT2 0 20f
Cload3 DOUT3 0 20f

* -----------------------------------------------------------------------------
* Full-swing read
* -----------------------------------------------------------------------------

* The same array and decoder, precharged to VDDG in the high half of READ1 and
* discharged by the word line from the falling edge of READ1 to that of
* READ2. It has its own supply, header and clock pin, and takes the
* sequencer's outputs. Its phases come from fullswing_control rather than
* phase_gen, whose WLEN is already high during PRE and would let every present
* cell on the row fight the precharge.
Vfull         VDDF   0                 {vdd}
Rclk_full     clk_source CLKF          200
CwireCLKF     CLKF   0                 10f
Xheader_full HDR_ON CLAMP vddgf_header CLAMPDF VDDF 0 power_header
Vrail_full    vddgf_header VDDGF       0
Vcontrol_full VDDGF  vddgf_control     0
Vdecoder_full VDDGF  vddgf_decoder     0
Vcolumn_full  VDDGF  vddgf_column      0

Xcontrol_full CLKF RD1 RD1N RD2 RD2N RA0 RA1 PREBF WLENF CSELF0 CSELF1 CSELF2 CSELF3
+ LATBF vddgf_control 0 fullswing_control
Xdecoder_full RA2 RA3 RA4 RA5 WLENF WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15 vddgf_decoder 0 row_decoder

Xarray_full0 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15
+ BLF0_0 BLF0_1 BLF0_2 BLF0_3 0 array_slice_g0
Xcolumn_full0 BLF0_0 BLF0_1 BLF0_2 BLF0_3 PREBF CSELF0 CSELF1 CSELF2 CSELF3 LATBF
+ CLAMPDF DOUTF0 VDDF vddgf_column 0 fullswing_column
Xarray_full1 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15
+ BLF1_0 BLF1_1 BLF1_2 BLF1_3 0 array_slice_g1
Xcolumn_full1 BLF1_0 BLF1_1 BLF1_2 BLF1_3 PREBF CSELF0 CSELF1 CSELF2 CSELF3 LATBF
+ CLAMPDF DOUTF1 VDDF vddgf_column 0 fullswing_column
Xarray_full2 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15
+ BLF2_0 BLF2_1 BLF2_2 BLF2_3 0 array_slice_g2
Xcolumn_full2 BLF2_0 BLF2_1 BLF2_2 BLF2_3 PREBF CSELF0 CSELF1 CSELF2 CSELF3 LATBF
+ CLAMPDF DOUTF2 VDDF vddgf_column 0 fullswing_column
Xarray_full3 WLF0 WLF1 WLF2 WLF3 WLF4 WLF5 WLF6 WLF7 WLF8 WLF9 WLF10 WLF11 WLF12 WLF13 WLF14 WLF15
+ BLF3_0 BLF3_1 BLF3_2 BLF3_3 0 array_slice_g3
Xcolumn_full3 BLF3_0 BLF3_1 BLF3_2 BLF3_3 PREBF CSELF0 CSELF1 CSELF2 CSELF3 LATBF
+ CLAMPDF DOUTF3 VDDF vddgf_column 0 fullswing_column

* bit-line and word-line wire as in the CSBL read
CwireBLF0_0 BLF0_0 0 15f
CwireBLF0_1 BLF0_1 0 15f
CwireBLF0_2 BLF0_2 0 15f
CwireBLF0_3 BLF0_3 0 15f
CwireBLF1_0 BLF1_0 0 15f
CwireBLF1_1 BLF1_1 0 15f
CwireBLF1_2 BLF1_2 0 15f
CwireBLF1_3 BLF1_3 0 15f
CwireBLF2_0 BLF2_0 0 15f
CwireBLF2_1 BLF2_1 0 15f
CwireBLF2_2 BLF2_2 0 15f
CwireBLF2_3 BLF2_3 0 15f
CwireBLF3_0 BLF3_0 0 15f
CwireBLF3_1 BLF3_1 0 15f
CwireBLF3_2 BLF3_2 0 15f
CwireBLF3_3 BLF3_3 0 15f
CwireWLF0  WLF0  0 20f
CwireWLF1  WLF1  0 20f
CwireWLF2  WLF2  0 20f
CwireWLF3  WLF3  0 20f
CwireWLF4  WLF4  0 20f
CwireWLF5  WLF5  0 20f
CwireWLF6  WLF6  0 20f
CwireWLF7  WLF7  0 20f
CwireWLF8  WLF8  0 20f
CwireWLF9  WLF9  0 20f
CwireWLF10 WLF10 0 20f
CwireWLF11 WLF11 0 20f
CwireWLF12 WLF12 0 20f
CwireWLF13 WLF13 0 20f
CwireWLF14 WLF14 0 20f
CwireWLF15 WLF15 0 20f

CloadF0 DOUTF0 0 20f
CloadF1 DOUTF1 0 20f
CloadF2 DOUTF2 0 20f
CloadF3 DOUTF3 0 20f

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

* The Sparse solver replaces KLU here. With KLU the deck stops on a
* timestep too small at fast during the wake (on the branch of the output
* latches) and takes 17.6 minutes at tt against 5.0.
.option sparse

* Wake at edge 2 and 16 back-to-back reads (words 1, 62 and 0 to 14, which
* hold both values in every group), ending at edge 36.
.tran 0.2n 740n

.control
set num_threads=1
save v(clk) v(pd) v(vdd) v(vddg) v(vddf) v(vddgf)
save v(dout0) v(dout1) v(dout2) v(dout3) v(doutf0) v(doutf1) v(doutf2) v(doutf3)
save i(vsupply) i(vheader) i(vdriver) i(vrail) i(vphase) i(vdecoder) i(vselect)
save i(vshare) i(vreference) i(vsense) i(vlatch)
save i(vsequencer) i(vfull) i(vrail_full) i(vcontrol_full) i(vdecoder_full) i(vcolumn_full)
run
set filetype=binary
write energy.raw
.endc
.end
