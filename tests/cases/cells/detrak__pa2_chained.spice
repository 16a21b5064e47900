* the structure that the cell rule forbids, for comparison with detrak__pa2_1: the carry
* node M drives SUM through two inverters, and COUT is taken from SUM by a third, so
* COUT can only switch once SUM has switched
.subckt detrak__pa2_chained X Y CIN COUT SUM VGND VNB VPB VPWR
XNXB XB X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPXB XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNYB YB Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPYB YB Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNCB CINB CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPCB CINB CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNY2 Y2 YB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPY2 Y2 YB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNQ1 Y2 X Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ1 Y2 XB Q VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNQ2 YB XB Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ2 YB X Q VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNP P Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPP P Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNM1 CINB P M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPM1 CINB Q M VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNM2 YB Q M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPM2 YB P M VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNN1 N1 M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPN1 N1 M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNS SUM N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS SUM N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNCO COUT SUM VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPCO COUT SUM VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
