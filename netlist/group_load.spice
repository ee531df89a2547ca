* -----------------------------------------------------------------------------
* group_load.spice    Gate and wire load of groups 1 to 3
* -----------------------------------------------------------------------------

.subckt group_load WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0
+ CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD VDD VDDG VSS

* Every gate that groups 1 to 3 put on a shared line is copied here, three
* copies of each device of a group. NMOS copies have drain, source and body on
* VSS and PMOS copies on their rail, so a copy's channel forms when its line
* turns it on, as in the groups at the edges that count (bit lines discharged,
* CS0 reset, GBL precharged). The diffusions carry no signal and load no line.

* -----------------------------------------------------------------------------
* Phase lines
* -----------------------------------------------------------------------------

* CS0RST, CS1R discharge, per group
XMDIS1     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS2     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS3     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* bit-line discharge, per group and column
XMDIS0_1   VSS  CSELB0 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS0_2   VSS  CSELB0 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS0_3   VSS  CSELB0 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS1_1   VSS  CSELB1 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS1_2   VSS  CSELB1 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS1_3   VSS  CSELB1 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS2_1   VSS  CSELB2 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS2_2   VSS  CSELB2 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS2_3   VSS  CSELB2 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS3_1   VSS  CSELB3 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS3_2   VSS  CSELB3 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS3_3   VSS  CSELB3 VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDISR_1   VSS  SHAREB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDISR_2   VSS  SHAREB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDISR_3   VSS  SHAREB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* PREB, Ccol precharge of data and dummy sides
XMPREB1    VDDG PREB   VDDG VDDG sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPREB2    VDDG PREB   VDDG VDDG sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPREB3    VDDG PREB   VDDG VDDG sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPREB4    VDDG PREB   VDDG VDDG sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPREB5    VDDG PREB   VDDG VDDG sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPREB6    VDDG PREB   VDDG VDDG sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* CS0RST, reset of CS0D and CS0R
XMRST1     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRST2     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRST3     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRST4     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRST5     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRST6     VSS  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* CS0PRE, precharge of CS0D and CS0R
* The real device's source follows CS0 up through the pulse, so its channel is
* partly formed at the rising edge and gone at the falling one. One copy sits on
* VSS and five on VDDG, where no channel forms, which matched the CS0PRE edges
* of the four-group deck at slow.
XMCHG1     VSS  CS0PRE VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMCHG2     VDDG CS0PRE VDDG VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMCHG3     VDDG CS0PRE VDDG VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMCHG4     VDDG CS0PRE VDDG VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMCHG5     VDDG CS0PRE VDDG VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58
XMCHG6     VDDG CS0PRE VDDG VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58  ps=4.58

* SHARE and SHAREB, share gates of both sides
XMSHN1     VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHN2     VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHN3     VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHN4     VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHN5     VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHN6     VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHP1     VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHP2     VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHP3     VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHP4     VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHP5     VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSHP6     VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* CSEL0 and CSELB0, one data select per group
XMSN0_1    VSS  CSEL0  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN0_2    VSS  CSEL0  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN0_3    VSS  CSEL0  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP0_1    VDDG CSELB0 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP0_2    VDDG CSELB0 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP0_3    VDDG CSELB0 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* CSEL1 and CSELB1, one data select per group
XMSN1_1    VSS  CSEL1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN1_2    VSS  CSEL1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN1_3    VSS  CSEL1  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP1_1    VDDG CSELB1 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP1_2    VDDG CSELB1 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP1_3    VDDG CSELB1 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* CSEL2 and CSELB2, one data select per group
XMSN2_1    VSS  CSEL2  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN2_2    VSS  CSEL2  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN2_3    VSS  CSEL2  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP2_1    VDDG CSELB2 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP2_2    VDDG CSELB2 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP2_3    VDDG CSELB2 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* CSEL3 and CSELB3, one data select per group
XMSN3_1    VSS  CSEL3  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN3_2    VSS  CSEL3  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSN3_3    VSS  CSEL3  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP3_1    VDDG CSELB3 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP3_2    VDDG CSELB3 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSP3_3    VDDG CSELB3 VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* SHARE and SHAREB, the dummy select
XMSNR_1    VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSNR_2    VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSNR_3    VSS  SHARE  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPR_1    VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPR_2    VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPR_3    VDDG SHAREB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* SPLIT and SPLITB
XMSPLN1    VSS  SPLIT  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPLN2    VSS  SPLIT  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPLN3    VSS  SPLIT  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPLP1    VDDG SPLITB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPLP2    VDDG SPLITB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMSPLP3    VDDG SPLITB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* SAE, the sense amplifier's enable inverter
XMENP1     VDDG SAE    VDDG VDDG sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMENP2     VDDG SAE    VDDG VDDG sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMENP3     VDDG SAE    VDDG VDDG sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMENN1     VSS  SAE    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMENN2     VSS  SAE    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMENN3     VSS  SAE    VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* CLAMPD, ten bit-line and GBL clamps and the output latch per group
XMCLMP1    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP2    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP3    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP4    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP5    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP6    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP7    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP8    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP9    VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP10   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP11   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP12   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP13   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP14   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP15   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP16   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP17   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP18   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP19   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP20   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP21   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP22   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP23   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP24   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP25   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP26   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP27   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP28   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP29   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP30   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP31   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP32   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLMP33   VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCLR1     VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMCLR2     VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMCLR3     VSS  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58  ps=1.58
XMISO1     VDD  CLAMPD VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMISO2     VDD  CLAMPD VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMISO3     VDD  CLAMPD VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* -----------------------------------------------------------------------------
* Word lines
* -----------------------------------------------------------------------------

* One copy for each present cell of groups 1 to 3, row by row. An absent cell
* puts no gate on its word line, so the counts follow the contents file
* (tests/cases/mixed_pattern.hex) and must change with it.

* WL0
XMW0_1     VSS  WL0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW0_2     VSS  WL0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW0_3     VSS  WL0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW0_4     VSS  WL0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW0_5     VSS  WL0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW0_6     VSS  WL0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW0_7     VSS  WL0    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL1
XMW1_1     VSS  WL1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW1_2     VSS  WL1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW1_3     VSS  WL1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW1_4     VSS  WL1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW1_5     VSS  WL1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW1_6     VSS  WL1    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL2
XMW2_1     VSS  WL2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW2_2     VSS  WL2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW2_3     VSS  WL2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW2_4     VSS  WL2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW2_5     VSS  WL2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW2_6     VSS  WL2    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL3
XMW3_1     VSS  WL3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW3_2     VSS  WL3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW3_3     VSS  WL3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW3_4     VSS  WL3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW3_5     VSS  WL3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW3_6     VSS  WL3    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL4
XMW4_1     VSS  WL4    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW4_2     VSS  WL4    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW4_3     VSS  WL4    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW4_4     VSS  WL4    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL5
XMW5_1     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_2     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_3     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_4     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_5     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_6     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_7     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_8     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_9     VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_10    VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_11    VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW5_12    VSS  WL5    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL6
XMW6_1     VSS  WL6    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW6_2     VSS  WL6    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW6_3     VSS  WL6    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW6_4     VSS  WL6    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW6_5     VSS  WL6    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW6_6     VSS  WL6    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL7
XMW7_1     VSS  WL7    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW7_2     VSS  WL7    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL8
XMW8_1     VSS  WL8    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW8_2     VSS  WL8    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW8_3     VSS  WL8    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW8_4     VSS  WL8    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW8_5     VSS  WL8    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL9
XMW9_1     VSS  WL9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW9_2     VSS  WL9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW9_3     VSS  WL9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW9_4     VSS  WL9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW9_5     VSS  WL9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW9_6     VSS  WL9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW9_7     VSS  WL9    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL10
XMW10_1    VSS  WL10   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW10_2    VSS  WL10   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW10_3    VSS  WL10   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW10_4    VSS  WL10   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW10_5    VSS  WL10   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW10_6    VSS  WL10   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW10_7    VSS  WL10   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL11
XMW11_1    VSS  WL11   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW11_2    VSS  WL11   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW11_3    VSS  WL11   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW11_4    VSS  WL11   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW11_5    VSS  WL11   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL12
XMW12_1    VSS  WL12   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW12_2    VSS  WL12   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW12_3    VSS  WL12   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW12_4    VSS  WL12   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW12_5    VSS  WL12   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL13
XMW13_1    VSS  WL13   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW13_2    VSS  WL13   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW13_3    VSS  WL13   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW13_4    VSS  WL13   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW13_5    VSS  WL13   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW13_6    VSS  WL13   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW13_7    VSS  WL13   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL14
XMW14_1    VSS  WL14   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW14_2    VSS  WL14   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW14_3    VSS  WL14   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW14_4    VSS  WL14   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW14_5    VSS  WL14   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* WL15
XMW15_1    VSS  WL15   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW15_2    VSS  WL15   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW15_3    VSS  WL15   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW15_4    VSS  WL15   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW15_5    VSS  WL15   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMW15_6    VSS  WL15   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* -----------------------------------------------------------------------------
* Wire estimates, 5 fF per word line in each group, as extracted from group 0
* -----------------------------------------------------------------------------

CwireWL0   WL0   VSS 15f
CwireWL1   WL1   VSS 15f
CwireWL2   WL2   VSS 15f
CwireWL3   WL3   VSS 15f
CwireWL4   WL4   VSS 15f
CwireWL5   WL5   VSS 15f
CwireWL6   WL6   VSS 15f
CwireWL7   WL7   VSS 15f
CwireWL8   WL8   VSS 15f
CwireWL9   WL9   VSS 15f
CwireWL10  WL10  VSS 15f
CwireWL11  WL11  VSS 15f
CwireWL12  WL12  VSS 15f
CwireWL13  WL13  VSS 15f
CwireWL14  WL14  VSS 15f
CwireWL15  WL15  VSS 15f

.ends group_load
