* aoi21_case: Y = !((A&B)|C), for side states that differ
.subckt aoi21_case A B C Y VGND VNB VPB VPWR
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN3 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XP2 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XP3 Y C p1 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends aoi21_case
