* test case: the NAND2 of detrak__nand2 with a narrower p device on B, so its two p
* devices cannot share their VPWR contact and the pairs stand apart
.subckt detrak__nand2_widths A B Y VGND VNB VPB VPWR
XNA Y A N1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB N1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
