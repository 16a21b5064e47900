* six-transistor Schmitt core: the n feedback device has a terminal on VPWR in the n strip and the p feedback device one on VGND in the p strip, each routed across the channel to a contact of its own rail
.subckt detrak__feedback A Z VGND VPWR
XN1 X A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XN2 Z A X VGND sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XNF VPWR Z X VGND sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XP1 XP A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XP2 Z A XP VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPF VGND Z XP VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
