* -----------------------------------------------------------------------------
* row_decoder.spice    Static NAND row decoder and word-line drivers
* -----------------------------------------------------------------------------

.subckt row_decoder RA2 RA3 RA4 RA5 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8
+ WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDG VSS

* -----------------------------------------------------------------------------
* Predecode
* -----------------------------------------------------------------------------

* address complements
XMA2N    ra2_b     RA2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2P    ra2_b     RA2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA3N    ra3_b     RA3    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3P    ra3_b     RA3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA4N    ra4_b     RA4    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4P    ra4_b     RA4    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA5N    ra5_b     RA5    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA5P    ra5_b     RA5    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* RA[3:2], enabled by WLEN, so every word line stays low while RA changes
XMPA0DN1 pa0_b     WLEN   pa0_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA0DN2 pa0_b_n1  ra3_b  pa0_b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA0DN3 pa0_b_n2  ra2_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA0DP1 pa0_b     WLEN   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA0DP2 pa0_b     ra3_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA0DP3 pa0_b     ra2_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA0ON  pa0       pa0_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ four row gates
XMPA0OP  pa0       pa0_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPA1DN1 pa1_b     WLEN   pa1_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA1DN2 pa1_b_n1  ra3_b  pa1_b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA1DN3 pa1_b_n2  RA2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA1DP1 pa1_b     WLEN   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA1DP2 pa1_b     ra3_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA1DP3 pa1_b     RA2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA1ON  pa1       pa1_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPA1OP  pa1       pa1_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPA2DN1 pa2_b     WLEN   pa2_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA2DN2 pa2_b_n1  RA3    pa2_b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA2DN3 pa2_b_n2  ra2_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA2DP1 pa2_b     WLEN   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA2DP2 pa2_b     RA3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA2DP3 pa2_b     ra2_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA2ON  pa2       pa2_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPA2OP  pa2       pa2_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPA3DN1 pa3_b     WLEN   pa3_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA3DN2 pa3_b_n1  RA3    pa3_b_n2  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA3DN3 pa3_b_n2  RA2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA3DP1 pa3_b     WLEN   VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA3DP2 pa3_b     RA3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA3DP3 pa3_b     RA2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA3ON  pa3       pa3_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPA3OP  pa3       pa3_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* RA[5:4]
XMPB0DN1 pb0_b     ra5_b  pb0_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB0DN2 pb0_b_n1  ra4_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB0DP1 pb0_b     ra5_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB0DP2 pb0_b     ra4_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB0ON  pb0       pb0_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPB0OP  pb0       pb0_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPB1DN1 pb1_b     ra5_b  pb1_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1DN2 pb1_b_n1  RA4    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1DP1 pb1_b     ra5_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1DP2 pb1_b     RA4    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1ON  pb1       pb1_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPB1OP  pb1       pb1_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPB2DN1 pb2_b     RA5    pb2_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2DN2 pb2_b_n1  ra4_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2DP1 pb2_b     RA5    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2DP2 pb2_b     ra4_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB2ON  pb2       pb2_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPB2OP  pb2       pb2_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMPB3DN1 pb3_b     RA5    pb3_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB3DN2 pb3_b_n1  RA4    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB3DP1 pb3_b     RA5    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB3DP2 pb3_b     RA4    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB3ON  pb3       pb3_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
XMPB3OP  pb3       pb3_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Row gates and word-line drivers
* -----------------------------------------------------------------------------

* each word line carries 16 cell gates
XMW0DN1  wl0_b     pa0    wl0_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW0DN2  wl0_b_n1  pb0    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW0DP1  wl0_b     pa0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW0DP2  wl0_b     pb0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW0ON   WL0       wl0_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 16 cell gates, 4 fF wire
XMW0OP   WL0       wl0_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW1DN1  wl1_b     pa1    wl1_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1DN2  wl1_b_n1  pb0    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1DP1  wl1_b     pa1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1DP2  wl1_b     pb0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1ON   WL1       wl1_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW1OP   WL1       wl1_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW2DN1  wl2_b     pa2    wl2_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2DN2  wl2_b_n1  pb0    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2DP1  wl2_b     pa2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2DP2  wl2_b     pb0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2ON   WL2       wl2_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW2OP   WL2       wl2_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW3DN1  wl3_b     pa3    wl3_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3DN2  wl3_b_n1  pb0    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3DP1  wl3_b     pa3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3DP2  wl3_b     pb0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3ON   WL3       wl3_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW3OP   WL3       wl3_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW4DN1  wl4_b     pa0    wl4_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4DN2  wl4_b_n1  pb1    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4DP1  wl4_b     pa0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4DP2  wl4_b     pb1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4ON   WL4       wl4_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW4OP   WL4       wl4_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW5DN1  wl5_b     pa1    wl5_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5DN2  wl5_b_n1  pb1    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5DP1  wl5_b     pa1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5DP2  wl5_b     pb1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5ON   WL5       wl5_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW5OP   WL5       wl5_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW6DN1  wl6_b     pa2    wl6_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6DN2  wl6_b_n1  pb1    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6DP1  wl6_b     pa2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6DP2  wl6_b     pb1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6ON   WL6       wl6_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW6OP   WL6       wl6_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW7DN1  wl7_b     pa3    wl7_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7DN2  wl7_b_n1  pb1    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7DP1  wl7_b     pa3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7DP2  wl7_b     pb1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7ON   WL7       wl7_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW7OP   WL7       wl7_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW8DN1  wl8_b     pa0    wl8_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8DN2  wl8_b_n1  pb2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8DP1  wl8_b     pa0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8DP2  wl8_b     pb2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8ON   WL8       wl8_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW8OP   WL8       wl8_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW9DN1  wl9_b     pa1    wl9_b_n1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9DN2  wl9_b_n1  pb2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9DP1  wl9_b     pa1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9DP2  wl9_b     pb2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9ON   WL9       wl9_b  VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW9OP   WL9       wl9_b  VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW10DN1 wl10_b    pa2    wl10_b_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10DN2 wl10_b_n1 pb2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10DP1 wl10_b    pa2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10DP2 wl10_b    pb2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10ON  WL10      wl10_b VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW10OP  WL10      wl10_b VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW11DN1 wl11_b    pa3    wl11_b_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11DN2 wl11_b_n1 pb2    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11DP1 wl11_b    pa3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11DP2 wl11_b    pb2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11ON  WL11      wl11_b VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW11OP  WL11      wl11_b VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW12DN1 wl12_b    pa0    wl12_b_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12DN2 wl12_b_n1 pb3    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12DP1 wl12_b    pa0    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12DP2 wl12_b    pb3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12ON  WL12      wl12_b VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW12OP  WL12      wl12_b VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW13DN1 wl13_b    pa1    wl13_b_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13DN2 wl13_b_n1 pb3    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13DP1 wl13_b    pa1    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13DP2 wl13_b    pb3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13ON  WL13      wl13_b VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW13OP  WL13      wl13_b VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW14DN1 wl14_b    pa2    wl14_b_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14DN2 wl14_b_n1 pb3    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14DP1 wl14_b    pa2    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14DP2 wl14_b    pb3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14ON  WL14      wl14_b VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW14OP  WL14      wl14_b VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMW15DN1 wl15_b    pa3    wl15_b_n1 VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15DN2 wl15_b_n1 pb3    VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15DP1 wl15_b    pa3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15DP2 wl15_b    pb3    VDDG      VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15ON  WL15      wl15_b VSS       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMW15OP  WL15      wl15_b VDDG      VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Predecode wire estimates
* -----------------------------------------------------------------------------

* lines along the 16 rows
CwirePA0 pa0 VSS 5f
CwirePA1 pa1 VSS 5f
CwirePA2 pa2 VSS 5f
CwirePA3 pa3 VSS 5f
CwirePB0 pb0 VSS 5f
CwirePB1 pb1 VSS 5f
CwirePB2 pb2 VSS 5f
CwirePB3 pb3 VSS 5f

.ends row_decoder
