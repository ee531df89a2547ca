* -----------------------------------------------------------------------------
* power_header.spice    Gated-rail header and always-on clamp driver
* -----------------------------------------------------------------------------

.subckt power_header HDR_ON CLAMP VDDG CLAMPD VDD VSS

* -----------------------------------------------------------------------------
* Header
* -----------------------------------------------------------------------------

* always-on gate driver
XMGDN  header_gate HDR_ON      VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ rail up within 3 ns at slow
XMGDP  header_gate HDR_ON      VDD VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58

* 300 um high-Vt header, one device of 30 fingers
* Drain and source areas are those of 30 unshared 10 um fingers, so the
* junction leakage while down is not understated before layout.
XMH    VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=300  l=0.15 nf=30 ad=87 as=87 pd=617.4 ps=617.4 $ precharge droop under 50 mV at fast

* -----------------------------------------------------------------------------
* Clamp and isolation driver
* -----------------------------------------------------------------------------

* buffer of CLAMP
XMCL1N clamp_b     CLAMP       VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XMCL1P clamp_b     CLAMP       VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ high Vt, off while down, cuts standby leakage
XMCL2N CLAMPD      clamp_b     VSS VSS sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58  ps=3.58  $ 60 fF
XMCL2P CLAMPD      clamp_b     VDD VDD sky130_fd_pr__pfet_01v8     w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58

* wire estimate to the four groups
CwireCLAMPD CLAMPD VSS 20f

.ends power_header
