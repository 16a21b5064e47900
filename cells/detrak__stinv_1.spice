* detrak__stinv_1: Y = !A with hysteresis
* 10 transistors. A six-transistor Schmitt core drives the internal node Z, and two
* inverters make Y from it, so the core's feedback gates see no output load and the
* cell rules hold (the input drives gates only, the output drives none).
* Sizes, from DC sweeps of this schematic up and down at 0.6 V with gmin 1e-19 S (the
* sign-off's): the typical margin is the one to watch, and it grows with the feedback
* devices against their stacks. Every n device is the widest single n finger (0.645 um),
* so that neighbouring n fingers can share their contacts, and every p device one 1.55 um
* strip. This gives 140 mV at tt and 156 mV at ss. A 0.42 um n stack with a 0.645 um
* feedback device gives 147 mV at tt, but the feedback device then shares no contact
* with the stack. A p feedback device of 0.42 um gives 124 mV. At ngspice's default gmin of 1e-12 S the ss margin
* reads 49 mV, because gmin currents swamp the device currents at -40 C.
.subckt detrak__stinv_1 A Y VGND VNB VPB VPWR
* n stack, and its feedback device holding X near the supply while Z is high
XN1 X A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XN2 Z A X VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XNF VPWR Z X VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
* p stack, and its feedback device holding XP near ground while Z is low
XP1 XP A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XP2 Z A XP VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XPF VGND Z XP VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
* W = !Z, Y = !W
XNW W Z VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XPW W Z VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
XNY Y W VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.645 l=0.15
XPY Y W VPWR VPB sky130_fd_pr__pfet_01v8 w=1.55 l=0.15
.ends
