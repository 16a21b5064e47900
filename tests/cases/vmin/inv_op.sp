* inverter operating points at one supply, for the vmin hand check
.include "header.spice"
.include "cell.spice"
.include "supply.spice"
vsupply vpwr 0 {supply}
xlow 0 ylow 0 0 vpwr vpwr detrak__inv_1
xhigh vpwr yhigh 0 0 vpwr vpwr detrak__inv_1
.op
.control
run
let supply_v = v(vpwr)
let low_in_y = v(ylow)
let high_in_y = v(yhigh)
print supply_v low_in_y high_in_y
.endc
.end
