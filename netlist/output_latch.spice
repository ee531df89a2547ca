* -----------------------------------------------------------------------------
* output_latch.spice    Sense result latch and isolated DOUT driver
* -----------------------------------------------------------------------------

.subckt output_latch OUT OUTB ISO DOUT VDDG VDD VSS

* NOR set-reset latch on VDDG
* OUT sets Q and OUTB clears it. Both inputs low between sense edges hold Q.
* ISO clears Q while the rail comes up, so DOUT stays low until the first
* read instead of showing whatever the latch powered up to.
* The set and clear NMOS are wide against a short series PMOS stack, so each
* gate trips near half supply at ss, -40 C and the latch follows the sense
* amplifier before its outputs are fully up.
XMQP1  QM   OUTB VDDG VDDG sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQP2  Q    QB   QM   VDDG sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQN1  Q    OUTB VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ clear, trips near half supply
XMQN2  Q    QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQCLR Q    ISO  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP1  QBM  OUT  VDDG VDDG sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2  QB   Q    QBM  VDDG sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1  QB   OUT  VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ set, trips near half supply
XMBN2  QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DOUT driver on VDD, NOR of QB and ISO
* ISO gates the PMOS next to VDD, so a floating QB finds no path from VDD
* while VDDG is down. That PMOS alone is high Vt and sets the standby leakage
* of the stack, because QB sits low with VDDG down and leaves its own PMOS on.
XMDP1  DM   ISO  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 $ 20 fF pin load through two in series
XMDP2  DOUT QB   DM   VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMDN1  DOUT ISO  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ holds DOUT low while down
XMDN2  DOUT QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ quick fall on a 0 read

.ends output_latch
