* detrak__stinv_1 without its body ties
.subckt detrak__stinv_1 A Y VGND VPWR
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
