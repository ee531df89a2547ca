* -----------------------------------------------------------------------------
* fullswing_column.spice    Full-swing read path of one group
* -----------------------------------------------------------------------------

.subckt fullswing_column BL0 BL1 BL2 BL3 PREB CSEL0 CSEL1 CSEL2 CSEL3 LATB
+ CLAMPD DOUT VDD VDDG VSS

* -----------------------------------------------------------------------------
* Bit lines and data line
* -----------------------------------------------------------------------------

* bit-line precharge
* Every bit line is precharged, because the word line discharges each column
* with a present cell on its row, selected or not. A bit line is about 15 fF
* of wire and 16 junctions, and 0.84 um should bring it back from ground in
* about 1 ns at tt, well inside the high half of READ1.
XMP0  BL0  PREB  VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1  BL1  PREB  VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2  BL2  PREB  VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3  BL3  PREB  VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* 4:1 select onto the data line
* NMOS alone is enough, because both sides start at VDDG and only a falling
* bit line has to pass. At 0.84 um the select is about twice the cell's
* conductance, so the cell sets the discharge rate.
XMS0  BL0  CSEL0 GDL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1  BL1  CSEL1 GDL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2  BL2  CSEL2 GDL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3  BL3  CSEL3 GDL  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* data-line precharge
* GDL has its own device, so it is at VDDG even when the select changes
* column during the precharge.
XMPG  GDL  PREB  VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit-line and data-line clamps, on while the macro is down and in WAKE1
XMCL0 BL0  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL1 BL1  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL2 BL2  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL3 BL3  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLG GDL  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Sense and latch drive
* -----------------------------------------------------------------------------

* sense inverter, trip point 0.92 V at tt (DC sweep of the schematic)
* The PMOS is four times the NMOS to hold the trip point just above mid-rail
* (0.88 V with a PMOS twice the NMOS), so a 0 read trips before GDL has
* fallen half way. A 1 read leaves GDL at VDDG, about 0.9 V above it.
XMIP  SENSE  GDL    VDDG VDDG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMIN  SENSE  GDL    VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBP SENSEB SENSE  VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSBN SENSEB SENSE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set and reset of the output latch while LATB is low
* OUT = LAT !SENSE sets Q on a 1 read, OUTB = LAT SENSE clears it on a 0
* read, and both stay low outside LAT, as the sense amplifier's outputs do
* between sense edges.
XMOP1 OUT_M  LATB   VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP2 OUT    SENSE  OUT_M VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON1 OUT    LATB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMON2 OUT    SENSE  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1 OUTB_M LATB   VDDG VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2 OUTB   SENSEB OUTB_M VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN1 OUTB   LATB   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2 OUTB   SENSEB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch and DOUT driver, the same block as in the CSBL read
Xlatch OUT OUTB CLAMPD DOUT VDDG VDD VSS output_latch

* -----------------------------------------------------------------------------
* Wire estimates
* -----------------------------------------------------------------------------

* select to inverter, and inverter to latch beside it
CwireGDL  GDL  VSS 10f
CwireOUT  OUT  VSS 5f
CwireOUTB OUTB VSS 5f
CwireDOUT DOUT VSS 5f

.ends fullswing_column
