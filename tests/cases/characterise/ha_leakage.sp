* detrak__ha_1 leakage by hand in state A=1 B=0, every node shifted down by vdd
{models}
.include "{netlist}"

* VPWR and the high input at 0 V, VGND, VNB and the low input at -vdd
vp p 0 0
vg g 0 -{vdd}
va a 0 0
vb b 0 -{vdd}
x1 a b cout sum g g p p detrak__ha_1
.option gmin=1e-19 abstol=1e-13

.control
op
* power into the cell taken against its ground, from the currents of VPWR and A
let leakage = {vdd} * (-i(vp)) + {vdd} * (-i(va))
print leakage
.endc
.end
