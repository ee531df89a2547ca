* -----------------------------------------------------------------------------
* share_network.spice    Ccol and CS0 with precharge, reset and share
* -----------------------------------------------------------------------------

.subckt share_network GBL CS0 PREB CS0RST CS0PRE SHARE SHAREB CLAMPD VDDG VSS

* Ccol and its precharge
XCCOL  GBL  VSS              sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5
XMPRE  GBL  PREB   VDDG VDDG sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58

* CS0 with reset and precharge
* The precharge device is in subthreshold at the end of PRE, so its threshold
* sets V_S0. It is long and wide to keep V_S0 of the data and reference sides
* together.
XCCS0  CS0  VSS              sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5
XMRST  CS0  CS0RST VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCHG  VDDG CS0PRE CS0  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58

* share switch, low threshold as in the column select
XMSN   CS0  SHARE  GBL  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP   CS0  SHAREB GBL  VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* GBL clamp
XMCLMP GBL  CLAMPD VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends share_network
