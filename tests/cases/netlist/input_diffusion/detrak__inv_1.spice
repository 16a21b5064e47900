* deliberate rule case: the input A reaches a diffusion (a pass gate from A to Y)
.subckt detrak__inv_1 A Y VGND VNB VPB VPWR
XN Y VPWR A VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP Y VGND A VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
