* n device of 0.74 um on the 0.645 um n strip
.subckt fold_0_74 A Y VGND VNB VPB VPWR
XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.74 l=0.15
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
