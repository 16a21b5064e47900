* an n device whose gate is tied to VPWR inside the cell
.subckt detrak__gatetie A Y VGND VPWR
XN Y A M VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNT M VPWR VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
