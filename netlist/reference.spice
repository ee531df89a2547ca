* -----------------------------------------------------------------------------
* reference.spice    Dummy column and split capacitors for the reference
* -----------------------------------------------------------------------------

.subckt reference CS0R CS1R GBLR DBL PREB CS0RST CS0PRE SHARE SHAREB SPLIT SPLITB
+ CLAMPD VDDG VSS

* dummy bit line, eight absent and eight off cells
* A present cell adds about 0.15 fF of gate overlap that an absent one lacks,
* so the dummy column carries the mean load of a data column. REF then sits
* within 2% of half of V_CS for columns of 1 and 15 present cells.
XD0  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XD1  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XD2  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XD3  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XD4  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XD5  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XD6  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XD7  VSS DBL sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8
XMO0 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO1 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO2 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO3 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO4 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO5 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO6 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMO7 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* select and share, the data side's own cells
* The dummy select opens with SHARE, since it has no address to decode. The
* three unused selects are held off with their bit-line side on VSS, where
* the unselected data bit lines sit after their discharge.
Xselect DBL VSS VSS VSS GBLR SHARE VSS VSS VSS SHAREB VDDG VDDG VDDG CLAMPD
+ VDDG VSS column_select
Xshare GBLR CS0R PREB CS0RST CS0PRE SHARE SHAREB CLAMPD VDDG VSS share_network

* CS1 and its discharge
* CS1R is held at ground while CS0D and CS0R charge, because CS0D's rise
* couples into CS1R and would lift REF. The device is minimum size because
* the channel charge it leaves on CS1R when CS0PRE falls pulls REF down.
XCCS1  CS1R VSS              sky130_fd_pr__cap_mim_m3_1  w=3.5 l=3.5
XMDIS  CS1R CS0PRE VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CS1R carries a tied-off copy of every device on CS0R, so that the split
* halves V_CS. XMDIS and XMDRST together copy the reset device. The PMOS copy
* of the share switch has its far side on VSS, because with both ends on VDDG
* a low-threshold device leaks about 0.4 uA into CS1R at fast.
XMDRST CS1R VSS    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDCHG CS1R VSS    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58 ps=4.58
XMDSN  CS1R VSS    VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDSP  CS1R VDDG   VSS  VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* split switch
XMSN   CS0R SPLIT  CS1R VSS  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSP   CS0R SPLITB CS1R VDDG sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends reference
