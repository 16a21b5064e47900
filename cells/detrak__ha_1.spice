* detrak__ha_1: SUM = A ^ B, COUT = A & B
* 18 transistors. A transmission-gate multiplexer makes the XNOR node N = A ? B : !B
* from buffered copies of B, and a static inverter drives SUM from N; COUT is a
* NAND2 and an inverter. Inputs drive only gates and both outputs come from static
* stages of their own. n-channel 0.42 um; p-channel 1.55 um (one strip) everywhere.
.subckt detrak__ha_1 A B COUT SUM VGND VNB VPB VPWR
* complements of the inputs, and B again as the multiplexer's data
XNAB AB A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPAB AB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNBB BB B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPBB BB B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNB2 B2 BB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPB2 B2 BB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* transmission-gate multiplexer: N = B2 when A = 1, BB when A = 0
XNT1 B2 A N VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT1 B2 AB N VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNT2 BB AB N VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT2 BB A N VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* SUM = !N
XNS SUM N VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS SUM N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* COUT = !(A & B2): series n-channel, parallel p-channel, then an inverter; B2 rather
* than B keeps the input B on one gate pair
XNC1 CB A X1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC2 X1 B2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC1 CB A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC2 CB B2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNC COUT CB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC COUT CB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
