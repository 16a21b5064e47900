* detrak__fill_1: one site of wells, implants and rails, no devices
.subckt detrak__fill_1 VGND VNB VPB VPWR
.ends
