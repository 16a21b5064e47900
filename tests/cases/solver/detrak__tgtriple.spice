* three transmission gates in series, each with its own pair of gate nets, so that
* three full columns are three cut columns side by side
.subckt detrak__tgtriple A B S SB T TB U UB VGND VPWR
XN1 A S Y1 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 A SB Y1 VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN2 Y1 T Y2 VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2 Y1 TB Y2 VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN3 Y2 U B VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 Y2 UB B VPWR sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
