* -----------------------------------------------------------------------------
* fullswing_control.spice    Phases of the full-swing comparison read
* -----------------------------------------------------------------------------

.subckt fullswing_control CLK RD1 RD1N RD2 RD2N RA0 RA1 PREB WLEN CSEL0 CSEL1
+ CSEL2 CSEL3 LATB VDDG VSS

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------

* clock buffer
XMCK1N  clkb      CLK       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCK1P  clkb      CLK       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMCK2N  clkt      clkb      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCK2P  clkt      clkb      VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* falling-edge copies and address
XMRN1N  rd1n_b    RD1N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRN1P  rd1n_b    RD1N      VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRN2N  rd2n_b    RD2N      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRN2P  rd2n_b    RD2N      VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRA0N  ra0_b     RA0       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRA0P  ra0_b     RA0       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRA1N  ra1_b     RA1       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRA1P  ra1_b     RA1       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* -----------------------------------------------------------------------------
* Precharge
* -----------------------------------------------------------------------------

* PRE = CLK RD1 !RD1N, the high half of READ1, as in the CSBL read
XMPDN1  pre_b     clkt      pre_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDN2  pre_b_n1  RD1       pre_b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDN3  pre_b_n2  rd1n_b    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDP1  pre_b     clkt      VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDP2  pre_b     RD1       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDP3  pre_b     rd1n_b    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPTN   pre_t     pre_b     VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMPTP   pre_t     pre_b     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPON   PREB      pre_t     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 20 PMOS gates and 20 fF, under 0.3 ns
XMPOP   PREB      pre_t     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* -----------------------------------------------------------------------------
* Word-line enable
* -----------------------------------------------------------------------------

* WLEN = RD1N PREB, from the falling edge of READ1 to that of READ2
* RD1N rises one flop delay after the falling edge, and the PREB term holds
* the word line off until the precharge devices are off, so no present cell
* ever fights the precharge.
XMWDN1  wlen_b    RD1N      wlen_b_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDN2  wlen_b_n1 PREB      VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDP1  wlen_b    RD1N      VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDP2  wlen_b    PREB      VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWON   WLEN      wlen_b    VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ four predecode gates
XMWOP   WLEN      wlen_b    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* -----------------------------------------------------------------------------
* Column selects
* -----------------------------------------------------------------------------

* Static decode of RA[1:0]. RA moves only in the high half of READ1, while
* every bit line and data line is being precharged, so the selects need no
* phase gating and switch only when the column changes.
XMC0DN1 csel0_b   ra1_b     csel0_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DN2 csel0_n1  ra0_b     VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DP1 csel0_b   ra1_b     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DP2 csel0_b   ra0_b     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0ON  CSEL0     csel0_b   VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0OP  CSEL0     csel0_b   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMC1DN1 csel1_b   ra1_b     csel1_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DN2 csel1_n1  RA0       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DP1 csel1_b   ra1_b     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DP2 csel1_b   RA0       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1ON  CSEL1     csel1_b   VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1OP  CSEL1     csel1_b   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMC2DN1 csel2_b   RA1       csel2_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DN2 csel2_n1  ra0_b     VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DP1 csel2_b   RA1       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DP2 csel2_b   ra0_b     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2ON  CSEL2     csel2_b   VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2OP  CSEL2     csel2_b   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMC3DN1 csel3_b   RA1       csel3_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DN2 csel3_n1  RA0       VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DP1 csel3_b   RA1       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DP2 csel3_b   RA0       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3ON  CSEL3     csel3_b   VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3OP  CSEL3     csel3_b   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Output latch enable
* -----------------------------------------------------------------------------

* LAT = CLK RD2 !RD2N, the high half of READ2
* The !RD2N term ends it at the next rising edge, before RD2 falls, so the
* latches are closed when the next precharge starts.
XMLDN1  lat_b     clkt      lat_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDN2  lat_b_n1  RD2       lat_b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDN3  lat_b_n2  rd2n_b    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDP1  lat_b     clkt      VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDP2  lat_b     RD2       VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDP3  lat_b     rd2n_b    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLTN   lat_t     lat_b     VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMLTP   lat_t     lat_b     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLON   LATB      lat_t     VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ eight NOR inputs and 20 fF
XMLOP   LATB      lat_t     VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Distribution wire estimates
* -----------------------------------------------------------------------------

* lines across the four groups, about 130 um of metal each
CwirePREB    PREB    VSS 20f
CwireCSEL0   CSEL0   VSS 20f
CwireCSEL1   CSEL1   VSS 20f
CwireCSEL2   CSEL2   VSS 20f
CwireCSEL3   CSEL3   VSS 20f
CwireLATB    LATB    VSS 20f
* along the decoder
CwireWLEN    WLEN    VSS 5f

.ends fullswing_control
