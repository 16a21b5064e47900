* two neighbouring contacted gates: a two-input nand
.subckt detrak__gates2 A B Y VGND VPWR
XNA M A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB Y B M VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
