* ovgate__dnor8_conv: footless 8-input domino NOR, conventional keeper.
* D precharged by CLK low, pulled down by any Ai during CLK high; Y = !D.
* Keeper pfet (0.42/1.2) driven by an inverter of D (K = !D).
.subckt ovgate__dnor8_conv CLK A0 A1 A2 A3 A4 A5 A6 A7 Y VGND VNB VPB VPWR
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
XKN K D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XKP K D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
