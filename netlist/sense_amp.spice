* -----------------------------------------------------------------------------
* sense_amp.spice    PMOS-input StrongARM sense amplifier
* -----------------------------------------------------------------------------

.subckt sense_amp INP INN SAE OUT OUTB GBLR CS0D CS1R VDDG VSS

* enable inversion
XMENP  SAEB SAE  VDDG VDDG sky130_fd_pr__pfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the tail gate and four resets
XMENN  SAEB SAE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15       ad=0.58   as=0.58   pd=4.58  ps=4.58  $ sharp turn-on of the wide tail

* tail
* The pair leaks TAIL down to about 0.9 V during share, and at slow the
* reference device barely conducts until TAIL is back near VDDG, so the tail is
* sized to restore it within about 0.1 ns rather than for the current alone.
XMT    TAIL SAEB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35       ad=2.32   as=2.32   pd=16.58 ps=16.58 $ low Vt and wide for the TAIL recovery at ss, -40 C

* input pair
* The pair is standard Vt although its threshold is near 1 V at ss, -40 C,
* because the low-Vt PMOS has nearly twice the threshold mismatch. The short
* channel gives the lowest threshold of the standard device, which the 0.45 V
* reference needs at 1.5 V.
* The pair stays in the VDDG n-well. In a well tied to TAIL, the well follows
* TAIL up from its share level when SAE fires and kicks both inputs up by
* about 60 mV, which slows a 1 read by more than the body effect costs.
XMINP1 XP   INP  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58 $ 1.5 um2 a side for offset, two devices for a common centroid
XMINP2 XP   INP  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58 $ two fingers on one drain halve the XP and XN junction
XMINN1 XN   INN  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58
XMINN2 XN   INN  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58

* cross-coupled pair
XMLPP  OUTB OUT  XP   VDDG sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35       ad=1.74   as=1.74   pd=12.58 ps=12.58 $ low Vt for headroom over the pair, area for offset
XMLPN  OUT  OUTB XN   VDDG sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35       ad=1.74   as=1.74   pd=12.58 ps=12.58
XMLNP  OUTB OUT  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.3        ad=0.58   as=0.58   pd=4.58  ps=4.58  $ long channel for offset
XMLNN  OUT  OUTB VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.3        ad=0.58   as=0.58   pd=4.58  ps=4.58

* reset
XMRXP  XP   SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, the whole low half clock to reset
XMRXN  XN   SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMROP  OUTB SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRON  OUT  SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15       ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* replica input gates
* Source and drain are tied to VSS. During share the real input devices are
* off with their drains reset low, and this bias matches their gate charge
* over the share swing within 5%. The replicas share the pair's body (VDDG)
* and finger layout, because a body on another net changes the gate charge
* by 15 to 21%.
XMRG1  VSS  GBLR VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58 $ same as the input pair
XMRG2  VSS  GBLR VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58
XMRD1  VSS  CS0D VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58
XMRD2  VSS  CS0D VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58
XMRR1  VSS  CS1R VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58
XMRR2  VSS  CS1R VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 nf=2  ad=0.725  as=1.45   pd=5.58  ps=10.58

.ends sense_amp
