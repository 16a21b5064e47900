* test case: two NAND2 with their devices listed input by input (A, B, then C, D); in that
* order the pairs of the second NAND2 share no contact with those of the first, while the
* second NAND2 turned round (D, C) shares VGND and VPWR with it
.subckt detrak__nand2pair A B C D Y Z VGND VNB VPB VPWR
XNA Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNC Z C N2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XND N2 D VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC Z C VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPD Z D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
