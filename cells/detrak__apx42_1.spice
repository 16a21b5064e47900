* detrak__apx42_1: SUM = (X1 ^ X2) ^ (X3 ^ X4), CARRY = (X1 | X2) & (X3 | X4)
* 42 transistors (the approximate-arithmetic paper counts 30). Three transmission-gate
* multiplexers make the XNORs P = X1 ? X2 : !X2 and Q = X3 ? X4 : !X4 from buffered copies
* of X2 and X4, and R = P ? Q : !Q from restored copies of P and Q, so R = !SUM and an
* inverter drives SUM. CARRY is an AOI22 of the input complements, which also drive the
* first two multiplexers. Inputs drive only gates and both outputs come from static
* stages of their own. n-channel 0.42 um; p-channel 1.55 um (one strip) everywhere.
.subckt detrak__apx42_1 X1 X2 X3 X4 CARRY SUM VGND VNB VPB VPWR
* input complements, and X2 and X4 again as multiplexer data
XN1B X1B X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1B X1B X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN2B X2B X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2B X2B X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN3B X3B X3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3B X3B X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN4B X4B X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4B X4B X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN2D X2D X2B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2D X2D X2B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN4D X4D X4B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4D X4D X4B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* P = X1 ? X2D : X2B, the XNOR of X1 and X2
XNPA X2D X1 P VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPPA X2D X1B P VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNPB X2B X1B P VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPPB X2B X1 P VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* Q = X3 ? X4D : X4B, the XNOR of X3 and X4
XNQA X4D X3 Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQA X4D X3B Q VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNQB X4B X3B Q VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQB X4B X3 Q VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* restored P and Q with their complements
XNPI PB P VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPPI PB P VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNP2 P2 PB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPP2 P2 PB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNQI QB Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQI QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNQ2 Q2 QB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQ2 Q2 QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* R = P2 ? Q2 : QB, the XNOR of P and Q, which is !SUM
XNRA Q2 P2 R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPRA Q2 PB R VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNRB QB PB R VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPRB QB P2 R VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNS SUM R VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS SUM R VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* CARRY = !(X1B & X2B | X3B & X4B): two series n pairs in parallel, two parallel p pairs in series
XNC1 CARRY X1B C1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC2 C1 X2B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC3 CARRY X3B C3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC4 C3 X4B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC1 C2 X1B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC2 C2 X2B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC3 CARRY X3B C2 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC4 CARRY X4B C2 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
