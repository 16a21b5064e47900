* detrak__mfa_1: COUT = X & Y | (X | Y) & CIN, SUM = X ^ Y ^ CIN
* 28 transistors, the conventional mirror adder of "Design and Analysis of Low Leakage
* 1-Bit Adder for Inexact Computing" (S. Kaur, C. Goyal), section II, whose text counts 24
* (the two stages alone) and whose Table II counts 28. A carry stage makes
* COUTB = !(X Y + (X + Y) CIN) (10), a sum stage makes SB = !(X Y CIN + (X + Y + CIN) COUTB)
* (14), and an inverter of its own drives each output (4). Every stage has the same
* network in both strips, so every column holds one gate net in both. n-channel 0.42 um;
* p-channel 1.55 um (one strip) everywhere.
* The devices are listed stage by stage, each stage in the order of its diffusion chain in
* both strips; the placement starts from that order.
.subckt detrak__mfa_1 X Y CIN COUT SUM VGND VNB VPB VPWR
* COUT = !COUTB
XNCO COUT COUTB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPCO COUT COUTB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* COUTB: X and Y in series, beside X or Y in series with CIN
XNC1 CN1 X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC2 COUTB Y CN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC3 COUTB CIN CN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC4 CN2 X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNC5 CN2 Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPC1 CP1 X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC2 COUTB Y CP1 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC3 COUTB CIN CP2 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC4 CP2 X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPC5 CP2 Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* SB: X, Y and CIN in series, beside any of them in series with COUTB
XNS1 SN3 X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS2 SB COUTB SN3 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS3 SB CIN SN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS4 SN2 Y SN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS5 SN1 X VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS6 SN3 Y VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNS7 SN3 CIN VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPS1 SP3 X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPS2 SB COUTB SP3 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPS3 SB CIN SP2 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPS4 SP2 Y SP1 VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPS5 SP1 X VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPS6 SP3 Y VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPS7 SP3 CIN VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* SUM = !SB
XNSO SUM SB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPSO SUM SB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
