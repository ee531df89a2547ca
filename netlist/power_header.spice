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

* 300 um high-Vt header in 30 fingers
XMH1   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58 $ precharge droop under 50 mV at fast
XMH2   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH3   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH4   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH5   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH6   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH7   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH8   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH9   VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH10  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH11  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH12  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH13  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH14  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH15  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH16  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH17  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH18  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH19  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH20  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH21  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH22  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH23  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH24  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH25  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH26  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH27  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH28  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH29  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58
XMH30  VDDG        header_gate VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10   l=0.15 ad=2.9    as=2.9    pd=20.58 ps=20.58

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
