* transmission gate in one cut column: n and p share source and drain, gates apart
.subckt detrak__tgcol A B EN ENB VGND VPWR
XN A EN B VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP A ENB B VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
