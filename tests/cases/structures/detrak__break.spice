* three inverters in a row: no order of six fingers shares every contact, so each strip needs a diffusion break
.subckt detrak__break A Y VGND VPWR
XN1 M1 A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 M1 A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 M2 M1 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 M2 M1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN3 Y M2 VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 Y M2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
