* three devices in series: the pull-down of a three-input nand
.subckt detrak__stack3 A B C Y VGND VPWR
XNA M1 A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB M2 B M1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC Y C M2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPA Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPB Y B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPC Y C VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
