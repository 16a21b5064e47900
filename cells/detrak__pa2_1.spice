* detrak__pa2_1: COUT = X & Y | (X | Y) & CIN, SUM = !COUT
* 24 transistors (the approximate-arithmetic paper counts 20). A transmission-gate
* multiplexer makes Q = X ? Y : !Y (XNOR) from internal copies of Y, an inverter makes
* P = !Q, and a second multiplexer makes M = P ? !CIN : !Y, which is !COUT. COUT and
* SUM each come from a final stage of their own behind M, so neither output drives the
* other. n-channel 0.42 um; p-channel 1.55 um (one strip) everywhere.
.subckt detrak__pa2_1 X Y CIN COUT SUM VGND VNB VPB VPWR
* complements of the inputs, and Y again as multiplexer data
XNXB XB X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPXB XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNYB YB Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPYB YB Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNCB CINB CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPCB CINB CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNY2 Y2 YB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPY2 Y2 YB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* XNOR multiplexer: Q = Y2 when X = 1, YB when X = 0
XNQ1 Y2 X Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ1 Y2 XB Q VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNQ2 YB XB Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ2 YB X Q VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* P = X ^ Y
XNP P Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPP P Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* carry multiplexer: M = CINB when P = 1, YB when P = 0
XNM1 CINB P M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPM1 CINB Q M VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNM2 YB Q M VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPM2 YB P M VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* COUT = !M
XNCO COUT M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPCO COUT M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* SUM = M through two inverters of its own
XNN1 N1 M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPN1 N1 M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNS SUM N1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS SUM N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
