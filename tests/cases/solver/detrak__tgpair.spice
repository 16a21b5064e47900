* two transmission gates in series, each with its own pair of gate nets, so that any
* column holding an n and a p device is a cut column
.subckt detrak__tgpair A B S SB T TB Y VGND VPWR
XN1 A S Y VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 A SB Y VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN2 Y T B VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 Y TB B VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
