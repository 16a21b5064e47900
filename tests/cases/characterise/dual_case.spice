* dual_case: Y = !A and X = A, two outputs that switch together
.subckt dual_case A X Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN2 n A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 n A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN3 X n VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 X n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends dual_case
