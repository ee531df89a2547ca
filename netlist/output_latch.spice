* -----------------------------------------------------------------------------
* output_latch.spice    Sense result latch and isolated DOUT driver
* -----------------------------------------------------------------------------

.subckt output_latch OUT OUTB ISO DOUT VDDG VDD VSS

* NOR set-reset latch on VDDG
* OUT sets Q and OUTB clears it. Both inputs low between sense edges hold Q.
* ISO clears Q while the rail comes up, so DOUT stays low until the first
* read instead of showing whatever the latch powered up to.
XMQP1  QM   OUTB VDDG VDDG sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, twice the NMOS
XMQP2  Q    QB   QM   VDDG sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQN1  Q    OUTB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small load on the SA output
XMQN2  Q    QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQCLR Q    ISO  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears Q while the clamps are on
XMBP1  QBM  OUT  VDDG VDDG sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBP2  QB   Q    QBM  VDDG sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN1  QB   OUT  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN2  QB   Q    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DOUT driver on VDD, NOR of QB and ISO
* ISO gates the PMOS next to VDD, so a floating QB finds no path from VDD
* while VDDG is down. Both PMOS are high Vt to keep the standby leakage of
* the stack below 1 nA at ff, 85 C.
XMDP1  DM   ISO  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ 20 fF pin load through two in series
XMDP2  DOUT QB   DM   VDD  sky130_fd_pr__pfet_01v8_hvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
XMDN1  DOUT ISO  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ holds DOUT low while down
XMDN2  DOUT QB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58

.ends output_latch
