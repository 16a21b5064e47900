* an n device with a terminal on VPWR, and no device that puts VPWR on a contact of its own rail in the p strip
.subckt detrak__norail A Y VGND VPWR
XN1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 VPWR A Y VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 Y A VGND VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
