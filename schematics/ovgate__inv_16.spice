* ovgate__inv_16: Y = !A, eight fingers of 0.84 / 1.68 um (drive 16 = 16 x unit 0.42 / 0.84)
.subckt ovgate__inv_16 A Y VGND VNB VPB VPWR
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN6 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN7 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP6 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
