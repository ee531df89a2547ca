* -----------------------------------------------------------------------------
* sense_amp.spice    PMOS-input StrongARM sense amplifier
* -----------------------------------------------------------------------------

.subckt sense_amp INP INN SAE OUT OUTB GBLR CS0D CS1R VDDG VSS

* enable inversion
XMENP  SAEB SAE  VDDG VDDG sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ drives the tail gate and four resets
XMENN  SAEB SAE  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sharp tail turn-on

* tail
XMT    TAIL SAEB VDDG VDDG sky130_fd_pr__pfet_01v8_lvt w=3    l=0.35 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ low Vt keeps TAIL near VDDG at 1.5 V, ss, -40 C

* input pair
* The pair is standard Vt although its threshold is near 1 V at ss, -40 C,
* because the low-Vt PMOS has nearly twice the threshold mismatch. The short
* channel gives the lowest threshold of the standard device, which the 0.45 V
* reference needs at 1.5 V.
XMINP1 XP   INP  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ 1.5 um2 a side for offset, two fingers for a common centroid
XMINP2 XP   INP  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMINN1 XN   INN  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMINN2 XN   INN  TAIL VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58

* cross-coupled pair
XMLPP  OUTB OUT  XP   VDDG sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ low Vt for headroom over the pair, area for offset
XMLPN  OUT  OUTB XN   VDDG sky130_fd_pr__pfet_01v8_lvt w=4    l=0.35 ad=1.16   as=1.16   pd=8.58  ps=8.58
XMLNP  OUTB OUT  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58  $ long channel for offset
XMLNN  OUT  OUTB VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.3  ad=0.58   as=0.58   pd=4.58  ps=4.58

* reset
XMRXP  XP   SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, the whole low half clock to reset
XMRXN  XN   SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMROP  OUTB SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMRON  OUT  SAEB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* replica input gates
* Source and drain are tied to VSS. During share the real input devices are
* off with their drains reset low, and this bias matches their gate charge
* over the share swing within 5%.
XMRG1  VSS  GBLR VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ same as the input pair
XMRG2  VSS  GBLR VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMRD1  VSS  CS0D VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMRD2  VSS  CS0D VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMRR1  VSS  CS1R VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58
XMRR2  VSS  CS1R VSS  VDDG sky130_fd_pr__pfet_01v8     w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58

.ends sense_amp
