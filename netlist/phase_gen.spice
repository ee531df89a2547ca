* -----------------------------------------------------------------------------
* phase_gen.spice    Read phase generator with non-overlap delays
* -----------------------------------------------------------------------------

.subckt phase_gen CLK RD1 RD1N RD2 RD2N RA0 RA1 PREB CS0RST CS0PRE
+ SHARE SHAREB CSEL0 CSEL1 CSEL2 CSEL3 CSELB0 CSELB1 CSELB2 CSELB3
+ SPLIT SPLITB SAE WLEN VDDG VSS

* -----------------------------------------------------------------------------
* Inputs
* -----------------------------------------------------------------------------

* clock buffer
XMCK1N  clkb             CLK            VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ SHARE off early, for CLK to SPLIT
XMCK1P  clkb             CLK            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMCK2N  clkt             clkb           VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMCK2P  clkt             clkb           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94

* falling-edge copies and address
XMRN1N  rd1n_b           RD1N           VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRN1P  rd1n_b           RD1N           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRA0N  ra0_b            RA0            VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRA0P  ra0_b            RA0            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRA1N  ra1_b            RA1            VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRA1P  ra1_b            RA1            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* Late copies of the clock hold SHARE and SPLIT back from the edge
* that starts them, to leave the non-overlap gaps after PRE and SHARE.
* The SPLIT delay sits in the pull-down of one long NMOS, whose fall is only
* about 1.5 times slower at slow than at fast, so the 200 ps gap at fast
* costs little of CLK to SPLIT at slow. The chain's other edges are short.
XMDS1N  clkb_late_d1     clkb           VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.9  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ sets the PRE to SHARE gap
XMDS1P  clkb_late_d1     clkb           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.9  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDS2N  clkb_late        clkb_late_d1   VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.9  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDS2P  clkb_late        clkb_late_d1   VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.9  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDT1N  clkt_late_d1     clkt           VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2.0  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ sets the SHARE to SPLIT gap
XMDT1P  clkt_late_d1     clkt           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDT2N  clkt_late        clkt_late_d1   VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDT2P  clkt_late        clkt_late_d1   VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* -----------------------------------------------------------------------------
* Precharge
* -----------------------------------------------------------------------------

* PRE = CLK RD1 !RD1N
XMPDN1  pre_b            clkt           pre_b_n1         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDN2  pre_b_n1         RD1            pre_b_n2         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDN3  pre_b_n2         rd1n_b         VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDP1  pre_b            clkt           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDP2  pre_b            RD1            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPDP3  pre_b            rd1n_b         VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMPTN   pre_t            pre_b          VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
XMPTP   pre_t            pre_b          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58
XMPBN   PREB             pre_t          VSS              VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 60 fF
XMPBP   PREB             pre_t          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* CS0 reset for the first 1.5 ns (slow), then precharge
XMDR1N  reset_end_b_d1   pre_t          VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ sets the reset length
XMDR1P  reset_end_b_d1   pre_t          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.7  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDR2N  reset_end_b_d2   reset_end_b_d1 VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDR2P  reset_end_b_d2   reset_end_b_d1 VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.7  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDR3N  reset_end_b      reset_end_b_d2 VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.7  ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMDR3P  reset_end_b      reset_end_b_d2 VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.7  ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRE1N  reset_end_t_d1   reset_end_b    VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ reset off before precharge on
XMRE1P  reset_end_t_d1   reset_end_b    VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRE2N  reset_end_t_d2   reset_end_t_d1 VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRE2P  reset_end_t_d2   reset_end_t_d1 VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRE3N  reset_end_t      reset_end_t_d2 VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRE3P  reset_end_t      reset_end_t_d2 VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRSN1  cs0rst_b         pre_t          cs0rst_b_n1      VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRSN2  cs0rst_b_n1      reset_end_b    VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRSP1  cs0rst_b         pre_t          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRSP2  cs0rst_b         reset_end_b    VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMRON   CS0RST           cs0rst_b       VSS              VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ 50 fF
XMROP   CS0RST           cs0rst_b       VDDG             VDDG sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58
XMCPN1  cs0pre_b         pre_t          cs0pre_b_n1      VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMCPN2  cs0pre_b_n1      reset_end_t    VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMCPP1  cs0pre_b         pre_t          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMCPP2  cs0pre_b         reset_end_t    VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMCON   CS0PRE           cs0pre_b       VSS              VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ 50 fF
XMCOP   CS0PRE           cs0pre_b       VDDG             VDDG sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58

* -----------------------------------------------------------------------------
* Share
* -----------------------------------------------------------------------------

* SHARE = !CLK RD1, rising after the late clock
XMSDN1  share_b          clkb           share_b_n1       VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSDN2  share_b_n1       clkb_late      share_b_n2       VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSDN3  share_b_n2       RD1            VSS              VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58
XMSDP1  share_b          clkb           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
XMSDP2  share_b          clkb_late      VDDG             VDDG sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
XMSDP3  share_b          RD1            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98
XMSON   SHARE            share_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ 50 fF
XMSOP   SHARE            share_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58
XMSTN   share_t          share_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMSTP   share_t          share_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMSBN   SHAREB           share_t        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18  ps=3.18  $ 50 fF
XMSBP   SHAREB           share_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=5.5  l=0.15 ad=1.595  as=1.595  pd=11.58 ps=11.58

* column selects
XMC0DN1 csel0_b          share_t        csel0_b_n1       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DN2 csel0_b_n1       ra1_b          csel0_b_n2       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DN3 csel0_b_n2       ra0_b          VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DP1 csel0_b          share_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DP2 csel0_b          ra1_b          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0DP3 csel0_b          ra0_b          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0ON  CSEL0            csel0_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC0OP  CSEL0            csel0_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMC0TN  csel0_t          csel0_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC0TP  csel0_t          csel0_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC0BN  CSELB0           csel0_t        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC0BP  CSELB0           csel0_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMC1DN1 csel1_b          share_t        csel1_b_n1       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DN2 csel1_b_n1       ra1_b          csel1_b_n2       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DN3 csel1_b_n2       RA0            VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DP1 csel1_b          share_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DP2 csel1_b          ra1_b          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1DP3 csel1_b          RA0            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1ON  CSEL1            csel1_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC1OP  CSEL1            csel1_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMC1TN  csel1_t          csel1_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC1TP  csel1_t          csel1_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC1BN  CSELB1           csel1_t        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC1BP  CSELB1           csel1_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMC2DN1 csel2_b          share_t        csel2_b_n1       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DN2 csel2_b_n1       RA1            csel2_b_n2       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DN3 csel2_b_n2       ra0_b          VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DP1 csel2_b          share_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DP2 csel2_b          RA1            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2DP3 csel2_b          ra0_b          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2ON  CSEL2            csel2_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC2OP  CSEL2            csel2_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMC2TN  csel2_t          csel2_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC2TP  csel2_t          csel2_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC2BN  CSELB2           csel2_t        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC2BP  CSELB2           csel2_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMC3DN1 csel3_b          share_t        csel3_b_n1       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DN2 csel3_b_n1       RA1            csel3_b_n2       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DN3 csel3_b_n2       RA0            VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DP1 csel3_b          share_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DP2 csel3_b          RA1            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3DP3 csel3_b          RA0            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3ON  CSEL3            csel3_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC3OP  CSEL3            csel3_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMC3TN  csel3_t          csel3_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMC3TP  csel3_t          csel3_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMC3BN  CSELB3           csel3_t        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMC3BP  CSELB3           csel3_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* -----------------------------------------------------------------------------
* Split and sense
* -----------------------------------------------------------------------------

* SPLIT = CLK RD1N, rising after the late clock. RD1N is high from the
* middle of READ1 to the middle of READ2, so SPLIT starts at the sense edge
* from the clock alone and no flop output lies in the sense path. RD2N is no
* longer decoded, and its port stays so that the sequencer is unchanged.
XMLDN1  split_b          clkt_late      split_b_n1       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDN2  split_b_n1       clkt           split_b_n2       VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDN3  split_b_n2       RD1N           VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDP1  split_b          clkt_late      VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDP2  split_b          clkt           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLDP3  split_b          RD1N           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLON   SPLIT            split_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMLOP   SPLIT            split_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMLTN   split_t          split_b        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMLTP   split_t          split_b        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
XMLBN   SPLITB           split_t        VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ 40 fF
XMLBP   SPLITB           split_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58

* SAE 1.19 ns after SPLIT at slow, once the split has settled within 5 mV.
* It stays up through the low half of READ2 and falls at the next rising edge, before the next PRE, because at
* 1.4 V and slow the latch needs more than the high half to resolve a 1.
* The hold term comes from clkb, one gate ahead of SPLIT's fall, so SAE does
* not dip at the falling edge.
XMDE1N  split_late_d1    split_t        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ sets the SPLIT to SAE gap
XMDE1P  split_late_d1    split_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMDE2N  split_late       split_late_d1  VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ trims the gap to the split's settling
XMDE2P  split_late       split_late_d1  VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.65 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* sae_b = !(SPLIT split_late + RD2 !CLK)
XMEDN1  sae_b            split_t        sae_b_n1         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMEDN2  sae_b_n1         split_late     VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMEDN3  sae_b            RD2            sae_b_n2         VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMEDN4  sae_b_n2         clkb           VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMEDP1  sae_b_p1         split_t        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94  $ two in series
XMEDP2  sae_b_p1         split_late     VDDG             VDDG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMEDP3  sae_b            RD2            sae_b_p1         VDDG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMEDP4  sae_b            clkb           sae_b_p1         VDDG sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XMEON   SAE              sae_b          VSS              VSS  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 60 fF
XMEOP   SAE              sae_b          VDDG             VDDG sky130_fd_pr__pfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58

* -----------------------------------------------------------------------------
* Word-line enable
* -----------------------------------------------------------------------------

* WLEN rises with PRE rather than with CS0PRE, so that the word line is
* up within 3 ns of the edge at slow. The two gates on RD1 hold it back
* until the row predecode has settled on the new address. It falls with
* SHARE at the next rising edge.
XMWHN1  wl_hold          clkt           wl_hold_n1       VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMWHN2  wl_hold_n1       RD1N           VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMWHP1  wl_hold          clkt           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWHP2  wl_hold          RD1N           VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWL1N  rd1_late_d1      RD1            VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMWL1P  rd1_late_d1      RD1            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWL2N  rd1_late         rd1_late_d1    VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMWL2P  rd1_late         rd1_late_d1    VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDN1  wlen_b           RD1            wlen_b_n1        VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDN2  wlen_b_n1        rd1_late       wlen_b_n2        VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDN3  wlen_b_n2        wl_hold        VSS              VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDP1  wlen_b           RD1            VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDP2  wlen_b           rd1_late       VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWDP3  wlen_b           wl_hold        VDDG             VDDG sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XMWON   WLEN             wlen_b         VSS              VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ four predecode gates
XMWOP   WLEN             wlen_b         VDDG             VDDG sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58  ps=5.58

* -----------------------------------------------------------------------------
* Distribution wire estimates
* -----------------------------------------------------------------------------

* run from phase_gen up to the strips, about 130 um of metal a line; the
* wire across each strip comes with its extraction
CwirePREB    PREB    VSS 20f
CwireCS0RST  CS0RST  VSS 20f
CwireCS0PRE  CS0PRE  VSS 20f
CwireSHARE   SHARE   VSS 20f
CwireSHAREB  SHAREB  VSS 20f
CwireCSEL0   CSEL0   VSS 20f
CwireCSEL1   CSEL1   VSS 20f
CwireCSEL2   CSEL2   VSS 20f
CwireCSEL3   CSEL3   VSS 20f
CwireCSELB0  CSELB0  VSS 20f
CwireCSELB1  CSELB1  VSS 20f
CwireCSELB2  CSELB2  VSS 20f
CwireCSELB3  CSELB3  VSS 20f
CwireSPLIT   SPLIT   VSS 20f
CwireSPLITB  SPLITB  VSS 20f
CwireSAE     SAE     VSS 20f
* along the decoder
CwireWLEN    WLEN    VSS 5f

.ends phase_gen
