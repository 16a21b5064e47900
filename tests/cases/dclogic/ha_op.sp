* half adder operating point at A=1 B=0, for the DC levels hand check
.include "header.spice"
.include "cell.spice"
vsupply vpwr 0 0.6
x1 vpwr 0 cout sum 0 0 vpwr vpwr detrak__ha_1
.op
.control
run
let sum_v = v(sum)
let cout_v = v(cout)
print sum_v cout_v
.endc
.end
