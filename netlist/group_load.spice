* -----------------------------------------------------------------------------
* group_load.spice    Phase-line load of three groups
* -----------------------------------------------------------------------------

.subckt group_load PREB CS0RST CS0PRE SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0
+ CSELB1 CSELB2 CSELB3 SPLIT SPLITB SAE CLAMPD VDD VDDG VSS

* Every gate that three groups put on a shared phase line is copied here,
* three copies of each device of a group. The word lines are word_load_gN. NMOS copies have drain, source and body on
* VSS and PMOS copies on their rail, so a copy's channel forms when its line
* turns it on, as in the groups at the edges that count (bit lines discharged,
* CS0 reset, GBL precharged). The diffusions carry no signal and load no line.

* -----------------------------------------------------------------------------
* Phase lines
* -----------------------------------------------------------------------------

* CS0PRE, CS1R discharge, per group
XMDIS1     VSS  CS0PRE VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS2     VSS  CS0PRE VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDIS3     VSS  CS0PRE VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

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
* Wire of three strips
* -----------------------------------------------------------------------------

* Three times each line's wire in the extracted group 1 strip, coupling
* included, so the phase lines see the metal of the groups left out.

CwirePREB   PREB   VSS 13.4f
CwireCS0RST CS0RST VSS 12.6f
CwireCS0PRE CS0PRE VSS 15.7f
CwireSHARE  SHARE  VSS 24.6f
CwireSHAREB SHAREB VSS 43.2f
CwireCSEL0  CSEL0  VSS 12f
CwireCSEL1  CSEL1  VSS 11.8f
CwireCSEL2  CSEL2  VSS 11.5f
CwireCSEL3  CSEL3  VSS 11.3f
CwireCSELB0 CSELB0 VSS 25.6f
CwireCSELB1 CSELB1 VSS 28.2f
CwireCSELB2 CSELB2 VSS 27.8f
CwireCSELB3 CSELB3 VSS 24.5f
CwireSPLIT  SPLIT  VSS 9.1f
CwireSPLITB SPLITB VSS 9.9f
CwireSAE    SAE    VSS 30.2f
CwireCLAMPD CLAMPD VSS 69.9f

.ends group_load
