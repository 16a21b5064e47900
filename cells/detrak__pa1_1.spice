* detrak__pa1_1: SUM = !(X ^ Y) & CIN, COUT = X
* 18 transistors (the approximate-arithmetic paper counts 14). A transmission-gate
* multiplexer makes the XNOR node N = X ? Y : !Y from internal copies of Y, a NAND2 and an
* inverter make SUM = N & CIN, and COUT is restored by an inverter on XB, the internal
* complement of X. Inputs drive only gates and both outputs come from static stages of
* their own. n-channel 0.42 um; p-channel 1.55 um (one strip) everywhere.
.subckt detrak__pa1_1 X Y CIN COUT SUM VGND VNB VPB VPWR
* complements of the inputs, and Y again as the multiplexer's data
XNXB XB X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPXB XB X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNYB YB Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPYB YB Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNY2 Y2 YB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPY2 Y2 YB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* XNOR multiplexer: N = Y2 when X = 1, YB when X = 0
XNT1 Y2 X N VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT1 Y2 XB N VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNT2 YB XB N VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPT2 YB X N VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* SB = !(N & CIN); CIN sits at the foot of the n stack, because with CIN next to SB the
* constructive router left conflicts on every round and the build took twice as long
XNS1 SB N S1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS2 S1 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS1 SB CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPS2 SB N VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* SUM = !SB
XNS SUM SB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS SUM SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* COUT = !XB, the restored X
XNC COUT XB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC COUT XB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
