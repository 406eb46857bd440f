* ovgate__clkbuf_16: X = A; stage 1 drive 4 (two fingers), stage 2 drive 16 (eight fingers), nfet fingers 0.44 / pfet fingers 1.68 um
.subckt ovgate__clkbuf_16 A X VGND VNB VPB VPWR
XN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN1 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP1 xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XN2 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN3 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN4 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN5 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN6 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN7 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN8 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XN9 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.15
XP2 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP3 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP4 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP5 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP6 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP7 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP8 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP9 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
