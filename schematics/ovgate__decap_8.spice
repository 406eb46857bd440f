* ovgate__decap_8: MOS capacitors between the rails (nfet gate on VPWR, pfet gate on VGND)
.subckt ovgate__decap_8 VGND VNB VPB VPWR
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=1.88 l=2.02
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.70 l=2.02
.ends
