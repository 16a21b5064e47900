* detrak__tap_1: well taps, no devices
.subckt detrak__tap_1 VGND VPWR
.ends
