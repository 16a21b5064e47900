* deliberate rule case: COUT drives the inverter that makes SUM (a half adder whose SUM
* is taken from COUT would be wrong logic too; only the cell rule is under test here)
.subckt detrak__ha_1 A B COUT SUM VGND VNB VPB VPWR
XN1 CB A X1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XN2 X1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1 CB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XP2 CB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN3 COUT CB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3 COUT CB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN4 SUM COUT VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4 SUM COUT VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
