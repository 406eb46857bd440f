* ovgate__inv_4: Y = !A, two fingers of 0.84 / 1.68 um (drive 4 = 4 x unit 0.42 / 0.84)
.subckt ovgate__inv_4 A Y VGND VNB VPB VPWR
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends
