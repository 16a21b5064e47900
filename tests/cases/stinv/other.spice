* a netlist of another cell
.subckt detrak__inv_1 A Y VGND VNB VPB VPWR
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
