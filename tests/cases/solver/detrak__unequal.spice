* test case: gate B has an n device and no p device, so its gates cannot be paired
.subckt detrak__unequal A B Y VGND VNB VPB VPWR
XN1 Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
