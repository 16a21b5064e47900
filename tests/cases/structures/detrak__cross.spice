* inverter driving a transmission gate: X has diffusion in both strips and no gate, so it crosses the channel between contacted columns
.subckt detrak__cross A EN ENB Y VGND VPWR
XN1 X A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 X A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNT X EN Y VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT X ENB Y VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
