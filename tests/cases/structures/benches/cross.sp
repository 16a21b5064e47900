* inverter into a transmission gate whose input crosses the channel in li1: wrong outputs with the gate on, over both levels of A
vdd vdd 0 {vdd}
x0 0 vdd 0 y0 0 vdd detrak__cross
x1 vdd vdd 0 y1 0 vdd detrak__cross
.control
op
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let wrong = (v(y0) lt high) + (v(y1) gt low)
print wrong
.endc
.end
