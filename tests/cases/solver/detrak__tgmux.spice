* two transmission gates sharing their output Y: Y = S ? A : B
.subckt detrak__tgmux A B S SB Y VGND VPWR
XN1 A S Y VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 A SB Y VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN2 Y SB B VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 Y S B VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
