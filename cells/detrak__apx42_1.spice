* detrak__apx42_1: SUM = (X1 ^ X2) ^ (X3 ^ X4), CARRY = (X1 | X2) & (X3 | X4)
* 44 transistors (the approximate-arithmetic paper counts 30), all in static stages whose
* n and p devices share their gates: four input inverters, AOI22 stages for
* P = X1 ^ X2 = !(X1 X2 + X1B X2B), Q = X3 ^ X4 and SUM = P ^ Q = !(P Q + PB QB), two
* inverters for PB and QB, and CARRY = !(X1B X2B + X3B X4B). The input complements serve
* both their XOR stage and the carry stage. Inputs drive only gates and both outputs come
* from static stages of their own. n-channel 0.42 um; p-channel 1.55 um (one strip).
* The devices are listed stage by stage in the order of the cell from left to right,
* and within an AOI22 in the order of its diffusion chain; the placement starts from it.
.subckt detrak__apx42_1 X1 X2 X3 X4 CARRY SUM VGND VNB VPB VPWR
* X1B and X2B
XN1B X1B X1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP1B X1B X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN2B X2B X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP2B X2B X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* P = !(X1 X2 + X1B X2B), the XOR of X1 and X2: series n pairs in parallel, parallel p pairs in series
XNPA P X1 PN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNPB PN1 X2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNPD PN2 X2B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNPC P X1B PN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPPA PM X1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPPB PM X2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPPD P X2B PM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPPC P X1B PM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* CARRY = !(X1B X2B + X3B X4B) = (X1 + X2)(X3 + X4)
XNCA CARRY X1B CN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNCB CN1 X2B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNCD CN2 X4B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNCC CARRY X3B CN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPCA CM X1B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPCB CM X2B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPCD CARRY X4B CM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPCC CARRY X3B CM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* PB and QB
XNPI PB P VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPPI PB P VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNQI QB Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQI QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* SUM = !(P Q + PB QB), the XOR of P and Q
XNSA SUM P SN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNSB SN1 Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNSD SN2 QB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNSC SUM PB SN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPSA SM P VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPSB SM Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPSD SUM QB SM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPSC SUM PB SM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* Q = !(X3 X4 + X3B X4B), the XOR of X3 and X4
XNQC Q X3B QN2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNQD QN2 X4B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNQB QN1 X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNQA Q X3 QN1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XPQC Q X3B QM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPQD Q X4B QM VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPQB QM X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPQA QM X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* X3B and X4B
XN3B X3B X3 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP3B X3B X3 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XN4B X4B X4 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XP4B X4B X4 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
