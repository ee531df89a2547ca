* -----------------------------------------------------------------------------
* column_select.spice    4:1 bit-line select with discharge and clamps
* -----------------------------------------------------------------------------

.subckt column_select BL0 BL1 BL2 BL3 GBL CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1
+ CSELB2 CSELB3 CLAMPD VDDG VSS

* Selects use low-threshold devices. With standard devices both halves of the
* gate are nearly off between 0.7 V and 0.9 V at 1.5 V, ss, -40 C, and a
* share that ends there stalls.
XMN0 BL0 CSEL0  GBL VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP0 BL0 CSELB0 GBL VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 BL1 CSEL1  GBL VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 BL1 CSELB1 GBL VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 BL2 CSEL2  GBL VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 BL2 CSELB2 GBL VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN3 BL3 CSEL3  GBL VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP3 BL3 CSELB3 GBL VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit-line discharge
* Each bit line is held at ground whenever it is not selected, through
* precharge and through the share of another column. A floating bit line
* is kicked about 0.15 V below ground by its neighbours on a 0 read.
XMD0 BL0 CSELB0 VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD1 BL1 CSELB1 VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2 BL2 CSELB2 VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3 BL3 CSELB3 VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit-line clamps
XMC0 BL0 CLAMPD VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1 BL1 CLAMPD VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC2 BL2 CLAMPD VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC3 BL3 CLAMPD VSS VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends column_select
