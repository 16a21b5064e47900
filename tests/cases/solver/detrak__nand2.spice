* test case: a NAND2 listed in the order of its diffusion chain, which shares every
* contact of the n strip and of the p strip
.subckt detrak__nand2 A B Y VGND VNB VPB VPWR
XNA Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
