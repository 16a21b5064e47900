* three inverters across diffusion breaks: wrong outputs over both vectors
vdd vdd 0 {vdd}
x0 0 y0 0 vdd detrak__break
x1 vdd y1 0 vdd detrak__break
.control
op
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let wrong = (v(y0) lt high) + (v(y1) gt low)
print wrong
.endc
.end
