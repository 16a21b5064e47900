* rule case: the plain six-transistor Schmitt inverter, whose output Y drives the gates of
* its own feedback devices; the library's STINV_1 buffers the core instead
.subckt detrak__stinv_1 A Y VGND VNB VPB VPWR
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XN2 Y A X VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XNF VPWR Y X VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XP1 XP A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XP2 Y A XP VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPF VGND Y XP VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
