* ovgate__buf_4: X = A; stage 1 drive 1 (0.42 / 0.84 um), stage 2 drive 4 (two fingers of 0.84 / 1.68 um)
.subckt ovgate__buf_4 A X VGND VNB VPB VPWR
XN0 xb A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP0 xb A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN2 X xb VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP1 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP2 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
