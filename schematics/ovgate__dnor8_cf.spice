* ovgate__dnor8_cf: footless 8-input domino NOR, contention-free keeper (CF-Domino).
* As ovgate__dnor8_conv, but the keeper gate is K = NAND2(D, CLK): the keeper is off
* during precharge and while D falls in evaluation. NAND clock devices at minimum size.
.subckt ovgate__dnor8_cf CLK A0 A1 A2 A3 A4 A5 A6 A7 Y VGND VNB VPB VPWR
XPRE D CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XK D K VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=1.2
XN0 D A0 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN1 D A1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN2 D A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN3 D A3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN4 D A4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN5 D A5 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN6 D A6 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN7 D A7 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XON Y D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XOP Y D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNC X CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XND K D X VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC K CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPD K D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
