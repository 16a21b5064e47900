* Schmitt core with its feedback devices on the far supply: wrong outputs over both levels of A, and the hysteresis of a slow triangular input
vdd vdd 0 {vdd}
x0 0 z0 0 vdd detrak__feedback
x1 vdd z1 0 vdd detrak__feedback
va a2 0 pwl(0 0 1 {vdd} 2 0)
x2 a2 z2 0 vdd detrak__feedback
.control
op
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)
let wrong = (v(z0) lt high) + (v(z1) gt low)
print wrong
tran 0.1m 2 0 0.2m
let half = 0.5 * v(vdd)[0]
meas tran vt_plus find v(a2) when v(z2)=half fall=1
meas tran vt_minus find v(a2) when v(z2)=half rise=1
let hysteresis_mv = 1000 * (vt_plus - vt_minus)
print hysteresis_mv
.endc
.end
